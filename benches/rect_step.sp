* rect_step: rail after a field step from the strongest field to 0.4 V, 25 uA
* =============================================================================
* rect_step.sp              limiter release after a falling field step
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param tstep = 25u


* strongest field, settled by tstep, then a 1 us step down to 0.4 V
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1 {tstep} 1 {tstep+1u} 0.1)
XRDR   LA LB ENV reader vind=4.0
XRF    LA LB VR VREF06 0 ILIM VR 0 nartic_rf
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

* 25 uA drawn by a mirror, so the load stays as the rail falls
VLREF  LREF 0 0
ILREF  LREF LD 25u
XLD    LD LD 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLM    VR LD 0 0 sg13_hv_nmos w=4u l=2u ng=1

* The same tolerances as rect_clamp, whose isolated p-well diodes (isolbox,
* femtoamperes) stopped it at slow and 0.2 V with a time step too small at
* the defaults; 10 uV and 10 pA are far below any figure printed here
* (design notes, 4.6).
.option vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(vr) v(la) v(lb) v(vref06) v(ilim)
+ v(xrf.xrect.ap) v(xrf.xrect.cs) v(xrf.xrect.csd) v(xrf.xrect.csw) v(xrf.xrect.dd) v(xrf.xrect.exp) v(xrf.xrect.ga)
+ v(xrf.xrect.gb) v(xrf.xrect.gp) v(xrf.xrect.ka) v(xrf.xrect.kb) v(xrf.xrect.kp) v(xrf.xrect.ktb)
+ v(xrf.xrect.nm) v(xrf.xrect.o1) v(xrf.xrect.pbl) v(xrf.xrect.pd) v(xrf.xrect.pr) v(xrf.xrect.pwa)
+ v(xrf.xrect.pwb) v(xrf.xrect.rd4) v(xrf.xrect.rl1) v(xrf.xrect.rr) v(xrf.xrect.sg) v(xrf.xrect.sgf)
+ v(xrf.xrect.sgh) v(xrf.xrect.sh) v(xrf.xrect.sk) v(xrf.xrect.t) v(xrf.xrect.tap) v(xrf.xrect.tapd)
+ v(xrf.xrect.tb) v(xrf.xrect.td) v(xrf.xrect.vlg) v(xrf.xrect.vlift) v(xrf.xrect.vlim) v(xrf.xrect.vlr)
+ v(xrf.xrect.xs) i(vlref)
tran 2n 50u 0 1n

meas tran iload avg i(vlref) from=20u to=25u
meas tran vbefore avg v(vr) from=20u to=25u
meas tran vrect_min_v min v(vr) from=25u to=50u
meas tran vend avg v(vr) from=48u to=50u
let load_ua = 1e6 * iload
echo "load_ua = $&load_ua"
echo "vrect_before_v = $&vbefore"
echo "vrect_end_v = $&vend"

linearize
set wr_singlescale
set wr_vecnames
wrdata rect_step.dat all
.endc
.end
