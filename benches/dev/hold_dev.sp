* hold_dev: the limiter's held drive through three 10% pauses, nartic_rf alone
* =============================================================================
* hold_dev.sp               limiter hold and window timer in a pause train
* =============================================================================
* A design deck, outside sign-off: nartic_rf at vind with 30 uA drawn (the
* 20 uA load and the control half), started near its settled state, three
* pauses 18.88 us apart as in frame and ask. It prints nothing; its record
* holds the rail, the antenna, the replica current and the limiter's nodes
* (drive = VLIM - PD, hold SGH, amplifier O1, window timer T). Design notes
* 1.24 to 1.26 come from it, at 0.4 V (SGH .ic 1.0 V) and 4.0 V (1.8 V).
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind = 0.4
.param sgh0 = 1.0

VENV   ENV 0 PWL(0 0 0.5u 0 2.5u 1 25u 1 26u 0.9 34.44u 0.9 35.44u 1
+ 43.88u 1 44.88u 0.9 53.32u 0.9 54.32u 1 62.76u 1 63.76u 0.9 72.2u 0.9 73.2u 1)
XRDR   LA LB ENV reader vind={vind}
XRF    LA LB VR VREF06 0 ILIM IBRX 0 nartic_rf
VIBR   IBRX VR 0
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1
ILOAD  VR 0 30u
.ic v(VR)=2.69 v(xrf.xcs.1)=2.69 v(xrf.xrect.xch.1)={sgh0}
+ v(xrf.xrect.xcvl.1)=2.45 v(xrf.xrect.xcap.1)=2.7
.option reltol=1e-3 vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(vr) v(la) v(lb) i(vibr) v(xrf.xrect.vlim) v(xrf.xrect.pd) v(xrf.xrect.sgh)
+ v(xrf.xrect.o1) v(xrf.xrect.t) v(xrf.xrect.td) v(xrf.xrect.dd) v(xrf.xrect.exp) v(xrf.xrect.sg)
tran 2n 80u 0 2n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata hold_dev.dat all
.endc
.end
