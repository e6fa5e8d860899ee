NARTIC logic_dev: calibration logic in d_cosim against a comparator stand-in
* =============================================================================
* logic_dev.sp              SAR search of nartic_logic on a known offset
* =============================================================================

.include $ROOT/spice/nartic_logic.spice

.param voff_mv=3.1
.param lsb_mv=2.0
.param trest=1u
.csparam voff_mv={voff_mv}
.csparam lsb_mv={lsb_mv}
.csparam trest={trest}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vvdd   vdd_src 0 {vdd}
Rvdd   vdd_src VDD12 10
Cvdd   VDD12 0 100p
Vvss   VSS 0 0

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------
* Carrier clock at 13.56 MHz with 2 ns edges, as the Schmitt trigger drives it
Vclk   clk_src 0 pulse(0 {vdd} 20n 2n 2n {0.5/13.56e6 - 2n} {1/13.56e6})
Rclk   clk_src CLK 2k
Vrstn  rstn_src 0 pwl(0 0 {trest} 0 {trest + 20n} {vdd})
Rrstn  rstn_src RSTN 2k

* -----------------------------------------------------------------------------
* Comparator stand-in
* -----------------------------------------------------------------------------
* While CAL is high the output is set by the offset against the trim DAC
* (a higher code makes CMP high). Afterwards it carries one pause, so DOUT
* must fall and rise once each.
Bcode  code 0 v = (8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0)) / {vdd}
Beff   eff 0 v = {voff_mv} + {lsb_mv} * (v(code) - 7.5)
Vdata  data 0 pwl(0 1 16u 1 16.1u 0 22u 0 22.1u 1)
Bcmp   cmp_src 0 v = {vdd} * (v(CAL) > {vdd/2} ? 0.5 + 0.5 * tanh(v(eff) / 0.2) : v(data))
Rcmp   cmp_src CMP 20k

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
Xdut   CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 VSS nartic_logic
Cdout    DOUT    0 20f
Ccaldone CALDONE 0 20f
Ccal     CAL     0 20f
Ctrim3   TRIM3   0 20f
Ctrim2   TRIM2   0 20f
Ctrim1   TRIM1   0 20f
Ctrim0   TRIM0   0 20f

.control
set num_threads=1
save CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 code
tran 10n 26u

* search result and timing
meas tran cal_rise  when v(CAL)=0.6 rise=1
meas tran cal_fall  when v(CAL)=0.6 fall=1
meas tran done_rise when v(CALDONE)=0.6 rise=1
meas tran code_final find v(code) at=25u
let cal_time_us   = (done_rise - trest) * 1e6
let code_read     = floor(code_final + 0.5)
let code_expected = floor(7.5 - voff_mv / lsb_mv)
let code_error    = code_read - code_expected
echo "cal_us = $&cal_time_us"
echo "code = $&code_read"
echo "code_error = $&code_error"

* data hand-over
* DOUT must stay high through CALDONE and then follow the one pause.
let points = length(time)
let dout_high = v(DOUT) gt 0.6
let changes = abs(dout_high[1,points-1] - dout_high[0,points-2])
let after_cal = time[1,points-1] ge cal_fall
let dout_edges = mean(changes * after_cal) * (points - 1)
meas tran dout_fall when v(DOUT)=0.6 fall=1 from=12u
meas tran dout_rise when v(DOUT)=0.6 rise=1 from=12u
let dout_fall_us = dout_fall * 1e6
let dout_rise_us = dout_rise * 1e6
echo "dout_edges = $&dout_edges"
echo "dout_fall_us = $&dout_fall_us"
echo "dout_rise_us = $&dout_rise_us"
.endc

.end
