* onset: whole front end from carrier onset at the strongest field
* =============================================================================
* onset.sp                  VDD12 peak and core stress from a strong onset
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic.spice

.param vind    = 4.0
.param load_ua = 20

VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}

XDUT   LA LB VRECT VDD12 VREF06 TXD RSTN CLK DOUT CALDONE 0 nartic
XREF   VRECT VREF06 vref

* loads
RVDD   VDD12 0 {1.2 / (max(load_ua, 1e-6) * 1e-6)}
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
save v(vdd12) v(vrect) v(la) v(lb) v(rstn) v(caldone) v(xdut.xrf.xrect.ga) v(xdut.xrf.xrect.gb) v(xdut.xrf.xrect.vbst)
tran 0.5n 40u 0 0.5n
meas tran vdd12_peak max v(vdd12)
meas tran vrect_peak max v(vrect)
let s1 = abs(v(la) - v(lb))
let s2 = max(abs(v(la) - v(vrect)), abs(v(lb) - v(vrect)))
let s3 = max(abs(v(xdut.xrf.xrect.ga) - v(vrect)), abs(v(xdut.xrf.xrect.gb) - v(vrect)))
let s4 = max(abs(v(xdut.xrf.xrect.ga) - v(la)), abs(v(xdut.xrf.xrect.gb) - v(lb)))
let s5 = max(abs(v(xdut.xrf.xrect.ga) - v(xdut.xrf.xrect.vbst)), abs(v(xdut.xrf.xrect.gb) - v(xdut.xrf.xrect.vbst)))
let s6 = max(abs(v(la)), abs(v(lb)))
let stress_t = max(max(s1, s2), max(max(s3, s4), max(s5, s6)))
meas tran stress max stress_t
meas tran ready when v(caldone)=0.6 rise=1
echo "vdd12_peak_v = $&vdd12_peak"
echo "vrect_peak_v = $&vrect_peak"
echo "stress_v = $&stress"
.endc
.end
