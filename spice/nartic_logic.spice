* =============================================================================
* nartic_logic.spice        calibration logic, bridges and output buffers
* =============================================================================

.subckt nartic_logic CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 VSS

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* The bridge has no input capacitance, so each pin carries the gate and wire
* load of one logic input. The calibration ignores the unknown state between
* the two thresholds, which gives the inputs 0.4 V of hysteresis.
XCclk   CLK  VSS cparasitic c=3f
XCrstn  RSTN VSS cparasitic c=3f
XCcmp   CMP  VSS cparasitic c=3f

Ain [%vd(CMP VSS) %vd(RSTN VSS) %vd(CLK VSS)] [cmp_d rstn_d clk_d] nartic_logic_in
.model nartic_logic_in adc_bridge in_low=0.4 in_high=0.8 rise_delay=0.1n fall_delay=0.1n

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------
* vlnggen reorders ports, so the wrapper has one vector each way, MSB first:
* in {cmp, rstn, clk}, out {dout, caldone, cal, trim[3:0]}.
Acal [cmp_d rstn_d clk_d] [dout_d caldone_d cal_d trim3_d trim2_d trim1_d trim0_d]
+ nartic_cal_cosim
.model nartic_cal_cosim d_cosim simulation="$ROOT/build/rtl/nartic_cal_cosim.so" delay=0.5n

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* Edges of 0.2 ns stand for the last gate of the logic. Every bridge output
* drives a transistor buffer on VDD12, never another block.
Aout [dout_d caldone_d cal_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(dout_a VSS) %vd(caldone_a VSS) %vd(cal_a VSS) %vd(trim3_a VSS) %vd(trim2_a VSS)
+  %vd(trim1_a VSS) %vd(trim0_a VSS)] nartic_logic_out
.model nartic_logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.2n t_fall=0.2n

Xdout     dout_a    DOUT    VDD12 VSS nartic_dbuf
Xcaldone  caldone_a CALDONE VDD12 VSS nartic_dbuf
Xcal      cal_a     CAL     VDD12 VSS nartic_dbuf
Xtrim3    trim3_a   TRIM3   VDD12 VSS nartic_dbuf
Xtrim2    trim2_a   TRIM2   VDD12 VSS nartic_dbuf
Xtrim1    trim1_a   TRIM1   VDD12 VSS nartic_dbuf
Xtrim0    trim0_a   TRIM0   VDD12 VSS nartic_dbuf

.ends nartic_logic
