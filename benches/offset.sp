* offset: comparator offset before and after calibration
* =============================================================================
* offset.sp                 comparator offset, raw and after the trim search
* =============================================================================
.include ../spice/nartic_logic.spice

.param vcm   = 1.0
.param span  = 0.025
.param slope = 4e3
.param tcal  = 33u
.param thold = 50u

* -----------------------------------------------------------------------------
* Rails, bias and its wire loads
* -----------------------------------------------------------------------------
VRAIL  VRECT 0 PWL(0 0 1u {vrect})
VDD    VDD12 0 PWL(0 0 1u {vdd})
XBIAS  VRECT PB NB BOK 0 nartic_bias
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* A - B falls from +span to -span and rises again, at the reset code at the
* slope (V/s) and after the search at half of it, so that the delay adds less
* than 2 mV to the hysteresis. A and B are held together from the end of the
* first ramps to the end of the hold, 6 us after CALDONE, so each sample meets
* its own residual. The source impedances are those of the filter nodes of
* nartic_denv.
.param t1 = {4u}
.param t2 = {t1 + 2*span/slope}
.param t3 = {t2 + 2*span/slope}
.param t4 = {thold + 2*span/slope}
.param t5 = {t4 + 4*span/slope}
VDIF   DIF 0 PWL(0 {span} {t1} {span} {t2} {-span} {t3} {span} {t3+2u} 0
+ {thold} 0 {t4} {-span} {t5} {span})
BA     AS 0 V = {vcm} + V(DIF)
VB     BS 0 {vcm}
RA     AS A 1.5meg
RB     BS B 9meg
CA     A 0 1.27p
CB     B 0 1.2p

* The filter nodes are brought to their sources in the first 2 us, since B
* would take 50 us to settle from 0 V.
BPA    A AS I = (time < 2u) * (V(A) - V(AS)) / 10k
BPB    B BS I = (time < 2u) * (V(B) - V(BS)) / 10k

* -----------------------------------------------------------------------------
* Calibration logic
* -----------------------------------------------------------------------------
* A short high pulse at 2 us gives the logic the falling reset edge that a
* reset held low from time zero never delivers, so the trim sits at mid-scale
* for the first ramps. The clock runs only for the search: 163 cycles from
* 1 us before the reset release.
VRST   RSTS 0 PWL(0 0 2u 0 2.01u {vdd} 2.1u {vdd} 2.11u 0 {tcal} 0 {tcal+10n} {vdd})
RRST   RSTS RSTN 1k
VCLK   CLKS 0 PULSE(0 {vdd} {tcal-1u} 2n 2n 34.9n 73.75n 163)
RCLK   CLKS CLK 1k

XDUT   VRECT VDD12 A B PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_dcmp
XLOGIC CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 0 nartic_logic
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f

* Each full DOUT edge adds 1 V on CNT while the inputs are held together.
CCNT   CNT 0 1p
BCNT   0 CNT I = (time > {tcal}) * (time < {thold}) * 1p * abs(ddt(V(DOUT))) / {vdd}

.csparam tb = {t2}
.csparam th = {thold}
.csparam tc = {t4}
.csparam tr = {tcal}
.csparam tstop = {t5 + 0.5u}

.control
set num_threads=1
save v(a) v(b) v(cmp) v(caldone) v(trim0) v(trim1) v(trim2) v(trim3) v(cnt)
tran 20n $&tstop 0 50n
let vdiff = v(a) - v(b)

* raw: trim at mid-scale, hysteresis on
meas tran tf1 when v(cmp)=0.6 fall=1 td=3u
meas tran tr1 when v(cmp)=0.6 rise=1 td=$&tb
meas tran vf1 find vdiff at=tf1
meas tran vr1 find vdiff at=tr1

* search and hold
meas tran tdone when v(caldone)=0.6 rise=1
let tshort = tdone - 2e-6
meas tran short find vdiff at=$&tshort
let tcode = tdone + 1e-6
meas tran t0 find v(trim0) at=$&tcode
meas tran t1 find v(trim1) at=$&tcode
meas tran t2 find v(trim2) at=$&tcode
meas tran t3 find v(trim3) at=$&tcode
meas tran edges find v(cnt) at=$&th

* after calibration
meas tran tf2 when v(cmp)=0.6 fall=1 td=$&th
meas tran tr2 when v(cmp)=0.6 rise=1 td=$&tc
meas tran vf2 find vdiff at=tf2
meas tran vr2 find vdiff at=tr2

let offset_raw = 1000 * abs(vr1 + vf1) / 2
let offset_cal = 1000 * abs(vr2 + vf2) / 2
let hyst = 1000 * (vr2 - vf2)
let code = floor(t0/1.2 + 0.5) + 2*floor(t1/1.2 + 0.5) + 4*floor(t2/1.2 + 0.5) + 8*floor(t3/1.2 + 0.5)
let cal_us = 1e6 * (tdone - $&tr)
let short_uv = 1e6 * abs(short)
let dout_edges = floor(abs(edges) + 0.5)
echo "offset_raw_mv = $&offset_raw"
echo "offset_cal_mv = $&offset_cal"
echo "hysteresis_mv = $&hyst"
echo "trim_code = $&code"
echo "cal_us = $&cal_us"
echo "short_uv = $&short_uv"
echo "dout_edges_hold = $&dout_edges"
.endc
.end
