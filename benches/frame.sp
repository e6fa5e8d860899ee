* frame: whole front end from carrier onset, four 10% pauses after ready
* =============================================================================
* frame.sp                  NARTIC from carrier onset to four decoded pauses
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic.spice

.param vind = 0.4

* field: onset at 0.5 us, 10% pauses of 9.44 us with 1 us edges from 40 us
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1
+ 40u 1 41u 0.9 49.44u 0.9 50.44u 1
+ 58.88u 1 59.88u 0.9 68.32u 0.9 69.32u 1
+ 77.76u 1 78.76u 0.9 87.2u 0.9 88.2u 1
+ 96.64u 1 97.64u 0.9 106.08u 0.9 107.08u 1)
XRDR   LA LB ENV reader vind={vind}

XDUT   LA LB VRECT VDD12 VREF06 TXD RSTN CLK DOUT CALDONE 0 nartic
XREF   VRECT VREF06 vref

* loads
RVDD   VDD12 0 60k
CRSTN  RSTN 0 20f
CCLK   CLK 0 20f
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f
RTXD   TXD 0 1k

* Whole-chip runs use reltol=1e-3. Over the first 25 us of frame at tt it
* moved VRECT by 0.3 mV and VDD12 by 0.05 mV against 1e-4, at half the CPU time.
.option reltol=1e-3

.control
set num_threads=1
save v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect) v(xdut.xctl.xdemod.a) v(xdut.xctl.xdemod.b) v(xdut.xrf.xrect.pd) v(xdut.xrf.xrect.vlim)
tran 2n 111.5u 0 2n
meas tran vrect_settled avg v(vrect) from=35u to=40u
echo "vrect_settled_v = $&vrect_settled"

* the record for the edge count is resampled at 2 ns
linearize
set wr_singlescale
set wr_vecnames
wrdata frame.dat all
.endc
.end
