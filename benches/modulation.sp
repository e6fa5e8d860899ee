* modulation: load modulation seen at the reader, CLK through it
* =============================================================================
* modulation.sp             load modulation depth and CLK edges
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind   = 4.0
.param fc     = 13.56e6
.param tsub   = {32 / fc}
.param tmod   = 4u

* field, on at 0.5 us, and TXD from 4 us for 8 subcarrier periods
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}

* -----------------------------------------------------------------------------
* Antenna half and clock extractor
* -----------------------------------------------------------------------------
XRF    LA LB VRECT VREF06 TXD ILIM VRECT 0 nartic_rf
XREF   VRECT VREF06 vref
XILIM  ILIM ILIM VRECT VRECT sg13_hv_pmos w=2u l=2u ng=1
XCLKX  LA VDD12 CLK 0 nartic_clkx
CCLK   CLK 0 20f

* VDD12 from the bench, with the regulator's 100 pF
VDDS   VDDS 0 1.2
RDDS   VDDS VDD12 1k
CDD    VDD12 0 100p

* The rail carries the regulator's 2 uA and the tag's 20 uA through a
* mirror, as in ask, so the load stands for the whole chip at its full load
* and eases off instead of pulling the rail negative if the field fails.
VLREF  LREF 0 0
ILREF  LREF LD 22u
XLD    LD LD 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLM    VRECT LD 0 0 sg13_hv_nmos w=4u l=2u ng=1

* -----------------------------------------------------------------------------
* Subcarrier on TXD
* -----------------------------------------------------------------------------
* 423.75 kHz (the carrier over 32), 50% duty, from a 1.2 V logic output
VTX    TXS 0 PULSE(0 1.2 {tmod} 1n 1n {tsub / 2 - 1n} {tsub})
RTX    TXS TXD 1k

* -----------------------------------------------------------------------------
* Start near settled
* -----------------------------------------------------------------------------
* A bench current charges the storage capacitor within the first 0.55 us,
* so every node powers up with the rail, and the tank builds up over about
* 3 us after it. At 4.0 V the start is the limiter's level. At 0.2 V the rail
* that the field holds under 22 uA depends on the corner (2.74 V at tt, about
* 1.1 V at slow), so the run starts low, at 1.4 V, where the clock extractor
* sees its smallest swing, and the rail is free to rise.
.param vstart = {vind > 1 ? 2.67 : 1.4}
.param ipre   = {vstart * 0.996e-9 / 0.525e-6}
IPRE   0 VRECT PWL(0 0 0.05u {ipre} 0.5u {ipre} 0.55u 0)

* The isolated p-well's diodes need 10 uV and 10 pA to converge (design
* notes, 4.6), far below any figure printed here. The run starts from an
* operating point, because with uic the slow 4.0 V case stopped at 3.4 us
* with a time step too small at the tuning capacitor.
.option vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(clk) v(txd) v(vrect) v(la) v(lb) v(xrf.xrect.pd) v(xrdr.rd) v(xrdr.r1)
tran 1n 23u 0 1n
meas tran vrect_pre_v avg v(vrect) from=3u to=4u
meas tran vrect_mod_v avg v(vrect) from=4u to=23u
meas tran vrect_min_v min v(vrect) from=4u to=23u

linearize
* reader coil current through RSRC (50 ohm) of the fixture
let ireader = (v(xrdr.rd) - v(xrdr.r1)) / 50
set wr_singlescale
set wr_vecnames
wrdata modulation.dat v(clk) v(txd) v(vrect) v(la) v(lb) v(xrf.xrect.pd) ireader
.endc
.end
