* rect_clamp: rail clamp and limiter ripple, onset and field step, no load
* =============================================================================
* rect_clamp.sp             limiter from carrier onset and from a field step
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind  = 4.0
.param tstep = 8u


* -----------------------------------------------------------------------------
* Onset at vind
* -----------------------------------------------------------------------------
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}
XRF    LA LB VR VREF06 0 ILIM VR 0 nartic_rf
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

* -----------------------------------------------------------------------------
* Settled at 0.4 V, then a 1 us step to vind at tstep
* -----------------------------------------------------------------------------
* The rail, the limiter's supply, its antenna peak and its held drive start
* at their settled 0.4 V values at tt (rect_clamp, vind 0.4, 25 to 30 us; the
* capacitors' inner nodes carry the .ic), and the field rises over 2 us, so
* the tank builds up under a live limiter before the step at 8 us.
VENV2  ENV2 0 PWL(0 0 0.5u 0 2.5u 1 {tstep} 1 {tstep+1u} {vind/0.4})
XRDR2  LC LD ENV2 reader vind=0.4
XRF2   LC LD VR2 VREF062 0 ILIM2 VR2 0 nartic_rf
XREF2  VR2 VREF062 vref
XILIM2 ILIM2 ILIM2 VR2 VR2 sg13_hv_pmos w=2u l=2u ng=1
.ic v(VR2)=2.76 v(xrf2.xcs.1)=2.76
+ v(xrf2.xrect.xch.1)=1.0 v(xrf2.xrect.xcvl.1)=2.45 v(xrf2.xrect.xcap.1)=2.7

* The isolated p-well's diodes (isolbox) carry femtoamperes and stopped
* rect_clamp at slow and 0.2 V with a time step too small at the default
* tolerances; 10 uV and 10 pA, far below any figure printed here, let them
* converge (design notes, 4.6).
.option vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(vr) v(la) v(lb) v(vr2) v(lc) v(ld) v(vref06) v(vref062) v(ilim) v(ilim2)
+ v(xrf.xrect.ap) v(xrf.xrect.cs) v(xrf.xrect.csd) v(xrf.xrect.csw) v(xrf.xrect.dd) v(xrf.xrect.exp) v(xrf.xrect.ga)
+ v(xrf.xrect.gb) v(xrf.xrect.gp) v(xrf.xrect.ka) v(xrf.xrect.kb) v(xrf.xrect.kp) v(xrf.xrect.ktb)
+ v(xrf.xrect.nm) v(xrf.xrect.o1) v(xrf.xrect.pbl) v(xrf.xrect.pd) v(xrf.xrect.pr) v(xrf.xrect.pwa)
+ v(xrf.xrect.pwb) v(xrf.xrect.rd4) v(xrf.xrect.rl1) v(xrf.xrect.rr) v(xrf.xrect.sg) v(xrf.xrect.sgf)
+ v(xrf.xrect.sgh) v(xrf.xrect.sh) v(xrf.xrect.sk) v(xrf.xrect.t) v(xrf.xrect.tap) v(xrf.xrect.tapd)
+ v(xrf.xrect.tb) v(xrf.xrect.td) v(xrf.xrect.vlg) v(xrf.xrect.vlift) v(xrf.xrect.vlim) v(xrf.xrect.vlr)
+ v(xrf.xrect.xs)
+ v(xrf2.xrect.ap) v(xrf2.xrect.cs) v(xrf2.xrect.csd) v(xrf2.xrect.csw) v(xrf2.xrect.dd) v(xrf2.xrect.exp) v(xrf2.xrect.ga)
+ v(xrf2.xrect.gb) v(xrf2.xrect.gp) v(xrf2.xrect.ka) v(xrf2.xrect.kb) v(xrf2.xrect.kp) v(xrf2.xrect.ktb)
+ v(xrf2.xrect.nm) v(xrf2.xrect.o1) v(xrf2.xrect.pbl) v(xrf2.xrect.pd) v(xrf2.xrect.pr) v(xrf2.xrect.pwa)
+ v(xrf2.xrect.pwb) v(xrf2.xrect.rd4) v(xrf2.xrect.rl1) v(xrf2.xrect.rr) v(xrf2.xrect.sg) v(xrf2.xrect.sgf)
+ v(xrf2.xrect.sgh) v(xrf2.xrect.sh) v(xrf2.xrect.sk) v(xrf2.xrect.t) v(xrf2.xrect.tap) v(xrf2.xrect.tapd)
+ v(xrf2.xrect.tb) v(xrf2.xrect.td) v(xrf2.xrect.vlg) v(xrf2.xrect.vlift) v(xrf2.xrect.vlim) v(xrf2.xrect.vlr)
+ v(xrf2.xrect.xs)
tran 2n 30u 0 1n uic

meas tran vmax1 max v(vr)
meas tran vmax2 max v(vr2)
meas tran rip1 pp v(vr) from=25u to=30u
meas tran rip2 pp v(vr2) from=25u to=30u
meas tran vend1 avg v(vr) from=25u to=30u
let ant = max(max(v(la), v(lb)), max(v(lc), v(ld)))
meas tran antenna_max_v max ant

let vrect_max_v = max(vmax1, vmax2)
let ripple_mv = 1000 * max(rip1, rip2)
echo "vrect_max_v = $&vrect_max_v"
echo "ripple_mv = $&ripple_mv"
echo "vrect_end_v = $&vend1"

* the record for the stress script is resampled at 1 ns
linearize
set wr_singlescale
set wr_vecnames
wrdata rect_clamp.dat all
.endc
.end
