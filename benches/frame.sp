* frame: whole front end from carrier onset, four 10% pauses after ready
* =============================================================================
* frame.sp                  NARTIC from carrier onset to four decoded pauses
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic.spice

.param vind = 0.4

* field: onset at 0.5 us, 10% pauses of 9.44 us with 1 us edges from 55 us
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1
+ 55u 1 56u 0.9 64.44u 0.9 65.44u 1
+ 73.88u 1 74.88u 0.9 83.32u 0.9 84.32u 1
+ 92.76u 1 93.76u 0.9 102.2u 0.9 103.2u 1
+ 111.64u 1 112.64u 0.9 121.08u 0.9 122.08u 1)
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
save v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect)
tran 2n 128u 0 0.5n
meas tran vrect_settled avg v(vrect) from=50u to=55u
echo "vrect_settled_v = $&vrect_settled"

* the record for the edge count is resampled at 2 ns
linearize v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect)
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect)
.endc
.end
