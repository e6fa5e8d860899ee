* =============================================================================
* nartic_ctl.spice          control half: bias, LDO, POR, clock, demodulator, logic
* =============================================================================
.include nartic_demod.spice
.include nartic_logic.spice

.subckt nartic_ctl LA LB VRECT VREF06 ILIM IBR VDD12 RSTN CLK DOUT CALDONE VSS
XBIAS   VRECT PB NB BOK VSS nartic_bias
XLDO    VRECT VREF06 PB NB BOK VDD12 VSS nartic_ldo
XPOR    VRECT VDD12 VREF06 PB NB RSTN VSS nartic_por
XCLKX   LA VDD12 CLK VSS nartic_clkx
XDEMOD  LA LB ILIM IBR VRECT VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP VSS nartic_demod
XLOGIC  CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 VSS nartic_logic

* wire loads of the long runs
XWPB    PB VSS cparasitic C=30f
XWNB    NB VSS cparasitic C=30f
XWVDD   VDD12 VSS cparasitic C=100f
XWREF   VREF06 VSS cparasitic C=30f
.ends nartic_ctl
