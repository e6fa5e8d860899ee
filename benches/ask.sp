* ask: four 10% pauses at a rail set by the reader, settled and calibrated
* =============================================================================
* ask.sp                    ASK decoding at a servoed rectified rail
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic.spice

.param vrect = 2.0

* Servo on the reader's amplitude, between the weakest (0.2 V) and the
* strongest field (4.0 V). The field climbs or falls by 0.04 V per us as the
* rail is below or above vrect, and it is frozen at 50 us, before the pauses.
* It does not yet settle at 1.5 V: the rail's lag leaves it 0.2 V low at slow
* and fast, and at tt the weakest field already gives 3.2 V.
CSRV   SRV 0 1p IC=0.05
BSRV   0 SRV I = (time < 50u) * 1e-8 * tanh(({vrect} - V(VRECT)) / 0.01)
BLIM   ENVS 0 V = min(1, max(0.05, V(SRV)))
VPAU   PAU 0 PWL(0 0 0.5u 0 0.55u 1
+ 55u 1 56u 0.9 64.44u 0.9 65.44u 1
+ 73.88u 1 74.88u 0.9 83.32u 0.9 84.32u 1
+ 92.76u 1 93.76u 0.9 102.2u 0.9 103.2u 1
+ 111.64u 1 112.64u 0.9 121.08u 0.9 122.08u 1)
BENV   ENV 0 V = V(ENVS) * V(PAU)
XRDR   LA LB ENV reader vind=4.0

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
save v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect) v(envs)
tran 2n 128u 0 0.5n uic
meas tran vrect_reached avg v(vrect) from=50u to=55u
meas tran vrect_min min v(vrect) from=55u to=128u
meas tran field avg v(envs) from=50u to=55u
let vind_reached = 4.0 * field
echo "vrect_reached_v = $&vrect_reached"
echo "vrect_pause_min_v = $&vrect_min"
echo "vind_reached_v = $&vind_reached"

* the record for the edge count is resampled at 2 ns
linearize v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect)
set wr_singlescale
set wr_vecnames
wrdata ask.dat v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect)
.endc
.end
