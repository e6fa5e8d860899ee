* rect_clamp: rail clamp and limiter ripple, onset and field step, no load
* =============================================================================
* rect_clamp.sp             limiter from carrier onset and from a field step
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind = 4.0
.param tstep = 30u

* field: onset at 0.5 us, or 0.4 V until tstep and then vind
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}
VENV2  ENV2 0 PWL(0 0 0.5u 0 0.55u 1 {tstep} 1 {tstep+1u} {vind/0.4})
XRDR2  LC LD ENV2 reader vind=0.4

XRF    LA LB VR VREF06 0 ILIM VR 0 nartic_rf
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

XRF2   LC LD VR2 VREF062 0 ILIM2 VR2 0 nartic_rf
XREF2  VR2 VREF062 vref
XILIM2 ILIM2 ILIM2 VR2 VR2 sg13_hv_pmos w=2u l=2u ng=1

.control
set num_threads=1
save v(vr) v(la) v(lb) v(xrf.xrect.ga) v(xrf.xrect.gb) v(xrf.xrect.vbst) v(vr2) v(lc) v(ld) v(xrf2.xrect.ga) v(xrf2.xrect.gb) v(xrf2.xrect.vbst)
tran 0.25n 45u 0 0.25n

* onset, and step from 0.4 V at 30 us
meas tran vmax1 max v(vr)
meas tran rip1 pp v(vr) from=20u to=25u
meas tran vmax2 max v(vr2)
meas tran rip2 pp v(vr2) from=40u to=45u
meas tran vend1 avg v(vr) from=20u to=25u

* stress on the core's devices
let s1 = max(abs(v(la) - v(lb)), abs(v(lc) - v(ld)))
let s2 = max(abs(v(xrf.xrect.ga) - v(vr)), abs(v(xrf2.xrect.ga) - v(vr2)))
let s3 = max(abs(v(xrf.xrect.gb) - v(vr)), abs(v(xrf2.xrect.gb) - v(vr2)))
let s4 = max(abs(v(xrf.xrect.ga) - v(xrf.xrect.vbst)), abs(v(xrf2.xrect.ga) - v(xrf2.xrect.vbst)))
let s5 = max(abs(v(xrf.xrect.gb) - v(xrf.xrect.vbst)), abs(v(xrf2.xrect.gb) - v(xrf2.xrect.vbst)))
let s6 = max(abs(v(la) - v(vr)), abs(v(lc) - v(vr2)))
let s7 = max(abs(v(lb) - v(vr)), abs(v(ld) - v(vr2)))
let s8 = max(max(abs(v(la)), abs(v(lb))), max(abs(v(lc)), abs(v(ld))))
let s9 = max(abs(v(xrf.xrect.ga) - v(la)), abs(v(xrf2.xrect.ga) - v(lc)))
let stress_t = max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), max(max(s7, s8), s9)))
meas tran stress max stress_t

let vmax = max(vmax1, vmax2)
let ripple = 1000 * max(rip1, rip2)
echo "vrect_max_v = $&vmax"
echo "ripple_mv = $&ripple"
echo "vrect_end_v = $&vend1"
echo "stress_v = $&stress"
.endc
.end
