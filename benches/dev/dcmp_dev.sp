* dcmp_dev: hysteresis, trim span, input short and preset of nartic_dcmp
* =============================================================================
* dcmp_dev.sp               comparator hysteresis, trim, short and preset
* =============================================================================

.param vcm=1.0 vofs=0.02 vsw=0 tr=1.6m tcal=12u calh=1 code_a=0 code_b=8 tstop=40u
.param redge=5n rsrc=1k

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* Every run powers up from 0 V in 1 us: an operating point with the latches
* biased does not converge at the slow corner.
VR     VRECT  0  pwl 0 0 1u {vrect}
VD     VDD12  0  pwl 0 0 1u {vdd}
VBS    VBIAS  0  pwl 0 0 1u {vrect}
XBIAS  VBIAS PB NB BOK 0 nartic_bias

* -----------------------------------------------------------------------------
* Envelope stand-in
* -----------------------------------------------------------------------------
* The source resistances match the filter nodes of nartic_denv (A about
* 0.3 Mohm, B about 3 Mohm), so the short is judged against real impedances.
BA     AS 0  v = {vcm} + {vofs}*(time < {tcal}) + {vsw}*(1 - abs(2*time/{tr} - 1)*2)
VB     BS 0  {vcm}
RA     AS A  300k
RB     BS B  3meg
CA     A  0  3.3p
CB     B  0  1.7p

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VCAL   CALS  0 pwl 0 0 3u 0 {3u+redge} {calh*vdd} {tcal} {calh*vdd} {tcal+redge} 0
VT0    T0S   0 pwl 0 {vdd*bit(code_a,0)} {tcal} {vdd*bit(code_a,0)} {tcal+redge} {vdd*bit(code_b,0)}
VT1    T1S   0 pwl 0 {vdd*bit(code_a,1)} {tcal} {vdd*bit(code_a,1)} {tcal+redge} {vdd*bit(code_b,1)}
VT2    T2S   0 pwl 0 {vdd*bit(code_a,2)} {tcal} {vdd*bit(code_a,2)} {tcal+redge} {vdd*bit(code_b,2)}
VT3    T3S   0 pwl 0 {vdd*bit(code_a,3)} {tcal} {vdd*bit(code_a,3)} {tcal+redge} {vdd*bit(code_b,3)}
RCAL   CALS  CAL   {rsrc}
RT0    T0S   TRIM0 {rsrc}
RT1    T1S   TRIM1 {rsrc}
RT2    T2S   TRIM2 {rsrc}
RT3    T3S   TRIM3 {rsrc}

XDUT   VRECT VDD12 A B PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_dcmp
CL     CMP 0 20f

.control
set num_threads=1
save v(A) v(B) v(CMP) i(VR) i(VD)

* short and preset: CAL high at code 0 with A 20 mV above B, then CAL low at code 8
* at 12 us
tran 20n 40u
let vdiff = v(A) - v(B)
meas tran short_diff find vdiff at=11u
meas tran cmp_cal find v(CMP) at=11u
meas tran cmp_preset min v(CMP) from=20u to=40u
meas tran ivr avg i(VR) from=20u to=40u
meas tran ivd avg i(VD) from=20u to=40u
let short_uv = 1e6*abs(short_diff)
let idle_vrect_na = -1e9*ivr
let idle_vdd12_na = -1e9*ivd
echo "short_uv = $&short_uv"
echo "cmp_during_cal_v = $&cmp_cal"
echo "cmp_after_preset_v = $&cmp_preset"
echo "idle_vrect_na = $&idle_vrect_na"
echo "idle_vdd12_na = $&idle_vdd12_na"

* slow ramps of A - B, up and down, at codes 8, 0 and 15
alterparam calh=0
alterparam vofs=0
alterparam vsw=0.04
alterparam tcal=4u
alterparam code_a=8
alterparam code_b=8
reset
tran 100n 1.6m
meas tran tup when v(CMP)=0.6 rise=1 td=10u
meas tran tdn when v(CMP)=0.6 fall=1 td=802u
let vdiff = v(A) - v(B)
meas tran vup find vdiff at=tup
meas tran vdn find vdiff at=tdn
let mid = 500*(vup + vdn)
set mid8 = $&mid
let hysteresis_mv = 1000*(vup - vdn)
echo "hysteresis_mv = $&hysteresis_mv"

alterparam calh=0
alterparam vofs=0
alterparam vsw=0.04
alterparam tcal=4u
alterparam code_a=0
alterparam code_b=0
reset
tran 100n 1.6m
meas tran tup when v(CMP)=0.6 rise=1 td=10u
meas tran tdn when v(CMP)=0.6 fall=1 td=802u
let vdiff = v(A) - v(B)
meas tran vup find vdiff at=tup
meas tran vdn find vdiff at=tdn
let mid = 500*(vup + vdn)
set mid0 = $&mid

alterparam calh=0
alterparam vofs=0
alterparam vsw=0.04
alterparam tcal=4u
alterparam code_a=15
alterparam code_b=15
reset
tran 100n 1.6m
meas tran tup when v(CMP)=0.6 rise=1 td=10u
meas tran tdn when v(CMP)=0.6 fall=1 td=802u
let vdiff = v(A) - v(B)
meas tran vup find vdiff at=tup
meas tran vdn find vdiff at=tdn
let mid = 500*(vup + vdn)
set mid15 = $&mid

let trim_code0_mv = $mid8 - $mid0
let trim_code15_mv = $mid8 - $mid15
let lsb_mv = (trim_code15_mv - trim_code0_mv)/15
echo "offset_code8_mv = $mid8"
echo "trim_code0_mv = $&trim_code0_mv"
echo "trim_code15_mv = $&trim_code15_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
