* offset: comparator offset before and after calibration
* =============================================================================
* offset.sp                 comparator offset, raw and after the trim search
* =============================================================================
.include ../spice/nartic_logic.spice

.param vcm   = 1.0
.param tcal  = 165u
.param tup1  = 85u
.param tend1 = 160u
.param tcoff = 195u
.param tup2  = 270u
.param tend2 = 345u

* rails
VRAIL  VRECT 0 PWL(0 0 1u {vrect})
VDD    VDD12 0 PWL(0 0 1u {vdd})
XBIAS  VRECT PB NB BOK 0 nartic_bias

* A - B ramps from -30 to +30 mV and back, before and after the search
BDIF   DIF 0 V = (time < {tend1}) * 0.03 * (1 - 2 * abs(time - {tup1}) / ({tup1} - 10u))
+            + (time > {tcoff}) * 0.03 * (1 - 2 * abs(time - {tup2}) / ({tup2} - {tcoff} - 5u))
BA     AS 0 V = {vcm} + max(-0.03, min(0.03, V(DIF))) / 2
BB     BS 0 V = {vcm} - max(-0.03, min(0.03, V(DIF))) / 2
RA     AS A 300k
RB     BS B 3meg
CA     A 0 3.3p
CB     B 0 1.7p

* clock from the reset release to after the search, reset released at tcal
VCLKP  CLKP 0 PULSE(0 {vdd} {tcal-1u} 2n 2n 34.9n 73.75n)
BCLK   CLKS 0 V = V(CLKP) * (time < {tcoff} - 5u)
RCLK   CLKS CLK 1k
* A short high pulse at 2 us gives the logic the falling reset edge that a
* reset held low from time zero never delivers, so the trim sits at mid-scale
* for the raw ramps.
VRST   RSTS 0 PWL(0 0 2u 0 2.01u {vdd} 2.1u {vdd} 2.11u 0 {tcal} 0 {tcal+10n} {vdd})
RRST   RSTS RSTN 1k

XDUT   VRECT VDD12 A B PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_dcmp
XLOGIC CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 0 nartic_logic
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f

.control
set num_threads=1
save v(a) v(b) v(cmp) v(dout) v(caldone) v(cal) v(trim0) v(trim1) v(trim2) v(trim3)
tran 20n 345u 0 100n
let vdiff = v(a) - v(b)

* raw: trim at mid-scale, hysteresis on
meas tran tr1 when v(cmp)=0.6 rise=1 td=20u
meas tran tf1 when v(cmp)=0.6 fall=1 td=85u
meas tran vr1 find vdiff at=tr1
meas tran vf1 find vdiff at=tf1

* search
meas tran tdone when v(caldone)=0.6 rise=1
meas tran short find vdiff at=173u
meas tran t0 find v(trim0) at=190u
meas tran t1 find v(trim1) at=190u
meas tran t2 find v(trim2) at=190u
meas tran t3 find v(trim3) at=190u

* after calibration
meas tran tr2 when v(cmp)=0.6 rise=1 td=200u
meas tran tf2 when v(cmp)=0.6 fall=1 td=270u
meas tran vr2 find vdiff at=tr2
meas tran vf2 find vdiff at=tf2

let offset_raw = 1000 * abs(vr1 + vf1) / 2
let offset_cal = 1000 * abs(vr2 + vf2) / 2
let hyst = 1000 * (vr2 - vf2)
let code = floor(t0 / 1.2 + 0.5) + 2 * floor(t1 / 1.2 + 0.5) + 4 * floor(t2 / 1.2 + 0.5) + 8 * floor(t3 / 1.2 + 0.5)
let cal_us = 1e6 * (tdone - 165e-6)
let short_uv = 1e6 * abs(short)
echo "offset_raw_mv = $&offset_raw"
echo "offset_cal_mv = $&offset_cal"
echo "hysteresis_mv = $&hyst"
echo "trim_code = $&code"
echo "cal_us = $&cal_us"
echo "short_uv = $&short_uv"
.endc
.end
