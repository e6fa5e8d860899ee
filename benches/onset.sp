* onset: rectifier, bias, regulator and reset from a strong carrier onset
* =============================================================================
* onset.sp                  VDD12 peak and core stress from a strong onset
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind    = 4.0
.param load_ua = 20

VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}

XRF    LA LB VRECT VREF06 TXD ILIM VRECT 0 nartic_rf
XBIAS  VRECT PB NB BOK 0 nartic_bias
XLDO   VRECT VREF06 PB NB BOK VDD12 0 nartic_ldo
XPOR   VRECT VDD12 VREF06 PB NB RSTN 0 nartic_por
XREF   VRECT VREF06 vref
XILIM  ILIM ILIM VRECT VRECT sg13_hv_pmos w=2u l=2u ng=1

* loads: the regulator's and the demodulator's and POR's next stages
RVDD   VDD12 0 {1.2 / (max(load_ua, 1e-6) * 1e-6)}
CRSTN  RSTN 0 20f
RTXD   TXD 0 1k
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f

* The isolated p-well's diodes (isolbox: rs and n=100 leakage terms carrying
* femtoamperes) stopped onset at slow with a time step too small at 0.67 us,
* at reltol 1e-3 and again with vntol and abstol eased (whole sign-off run).
* onset keeps the sign-off's reltol of 1e-4, as the tool notes advise for
* the kit's PSP models, with 10 uV and 10 pA, far below any figure printed
* here (design notes, 4.6).
.option vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save v(vdd12) v(vrect) v(la) v(lb) v(rstn) v(vref06) v(ilim)
+ v(xrf.xrect.ap) v(xrf.xrect.cs) v(xrf.xrect.csd) v(xrf.xrect.csw) v(xrf.xrect.dd) v(xrf.xrect.exp) v(xrf.xrect.ga)
+ v(xrf.xrect.gb) v(xrf.xrect.gp) v(xrf.xrect.ka) v(xrf.xrect.kb) v(xrf.xrect.kp) v(xrf.xrect.ktb)
+ v(xrf.xrect.nm) v(xrf.xrect.o1) v(xrf.xrect.pbl) v(xrf.xrect.pd) v(xrf.xrect.pr) v(xrf.xrect.pwa)
+ v(xrf.xrect.pwb) v(xrf.xrect.rd4) v(xrf.xrect.rl1) v(xrf.xrect.rr) v(xrf.xrect.sg) v(xrf.xrect.sgf)
+ v(xrf.xrect.sgh) v(xrf.xrect.sh) v(xrf.xrect.sk) v(xrf.xrect.t) v(xrf.xrect.tap) v(xrf.xrect.tapd)
+ v(xrf.xrect.tb) v(xrf.xrect.td) v(xrf.xrect.vlg) v(xrf.xrect.vlift) v(xrf.xrect.vlim) v(xrf.xrect.vlr)
+ v(xrf.xrect.xs)
tran 2n 20u 0 2n
meas tran vdd12_peak_v max v(vdd12)
meas tran vrect_peak_v max v(vrect)
meas tran vrect_end_v avg v(vrect) from=18u to=20u
meas tran vdd12_end_v avg v(vdd12) from=18u to=20u

linearize
set wr_singlescale
set wr_vecnames
wrdata onset.dat all
.endc
.end
