* dcmp_dev: thresholds of nartic_dcmp in both modes and the trim span
* =============================================================================
* dcmp_dev.sp               comparator thresholds in both modes, trim span
* =============================================================================

.param vcm=1.0 calh=0 code=8 span=0.04 tramp=100u dofs=0 c0=8 tstep=1n
.param rsrc=1k

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* Every run powers up from 0 V in 1 us: an operating point with the latches
* biased does not converge at the slow corner.
VR     VRECT  0  pwl 0 0 1u {vrect}
VD     VDD12  0  pwl 0 0 1u {vdd}
VBS    VBIAS  0  pwl 0 0 1u {vrect}
XBIAS  VBIAS PB NB BOK 0 nartic_bias
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* A - B starts high, falls through the threshold and rises again, on top of
* dofs. The sources are stiff enough (1 kohm) to hold A - B across the closed
* CAL short, so the threshold of the CAL mode can be read as well.
BDIF   DIF 0 v = {span}*(2*abs(max(0, min(2, (time - 4u)/{tramp})) - 1) - 1)
BA     AS 0  v = {vcm} + 0.5*(v(DIF) + {dofs})
BB     BS 0  v = {vcm} - 0.5*(v(DIF) + {dofs})
RA     AS A  {rsrc}
RB     BS B  {rsrc}

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* The trim steps from c0 to code at tstep.
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VCAL   CALS  0 {calh*vdd}
VT0    T0S   0 pwl 0 {vdd*bit(c0,0)} {tstep} {vdd*bit(c0,0)} {tstep+5n} {vdd*bit(code,0)}
VT1    T1S   0 pwl 0 {vdd*bit(c0,1)} {tstep} {vdd*bit(c0,1)} {tstep+5n} {vdd*bit(code,1)}
VT2    T2S   0 pwl 0 {vdd*bit(c0,2)} {tstep} {vdd*bit(c0,2)} {tstep+5n} {vdd*bit(code,2)}
VT3    T3S   0 pwl 0 {vdd*bit(c0,3)} {tstep} {vdd*bit(c0,3)} {tstep+5n} {vdd*bit(code,3)}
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

* thresholds at codes 8, 0 and 15 on slow ramps, then CAL mode at code 8, then
* both modes at code 8 on ramps five times as fast
set modes = ( 0 0 0 1 0 1 )
set codes = ( 8 0 15 8 8 8 )
set ramps = ( 100e-6 100e-6 100e-6 100e-6 12.5e-6 12.5e-6 )
set spans = ( 0.04 0.04 0.04 0.04 0.025 0.025 )
let run = 1
while run <= 6
  set k = "$&run"
  alterparam calh = $modes[$k]
  alterparam code = $codes[$k]
  alterparam c0 = $codes[$k]
  alterparam tramp = $ramps[$k]
  alterparam span = $spans[$k]
  reset
  let tstop = 6e-6 + 2*$ramps[$k]
  let tmid = 4e-6 + $ramps[$k]
  tran 20n $&tstop 0 50n
  let vdiff = v(A) - v(B)
  meas tran tdn when v(CMP)=0.6 fall=1 td=3u
  meas tran tup when v(CMP)=0.6 rise=1 td=$&tmid
  meas tran vdn find vdiff at=tdn
  meas tran vup find vdiff at=tup
  let tidle = tstop - 2e-6
  meas tran ivr avg i(VR) from=$&tidle to=$&tstop
  meas tran ivd avg i(VD) from=$&tidle to=$&tstop
  let mid = 500*(vup + vdn)
  let hys = 1000*(vup - vdn)
  let ivr_na = -1e9*ivr
  let ivd_na = -1e9*ivd
  echo "run $k mode $modes[$k] code $codes[$k] ramp $ramps[$k]: mid_mv = $&mid hyst_mv = $&hys ivrect_na = $&ivr_na ivdd12_na = $&ivd_na"
  set mid{$k} = "$&mid"
  set hys{$k} = "$&hys"
  let run = run + 1
end
let lsb_mv = ($mid2 - $mid3)/15
let span_lo_mv = $mid1 - $mid3
let span_hi_mv = $mid2 - $mid1
let cal_shift_mv = $mid4 - $mid1
let rate_shift_mv = $mid5 - $mid1
let rate_shift_cal_mv = $mid6 - $mid4
echo "offset_code8_mv = $mid1"
echo "hysteresis_mv = $hys1"
echo "hysteresis_fast_ramp_mv = $hys5"
echo "lsb_mv = $&lsb_mv"
echo "span_lo_mv = $&span_lo_mv"
echo "span_hi_mv = $&span_hi_mv"
echo "cal_shift_mv = $&cal_shift_mv"
echo "rate_shift_mv = $&rate_shift_mv"
echo "rate_shift_cal_mv = $&rate_shift_cal_mv"

* trial decisions in CAL: the trim steps at 10 us from code 0 or 15 to code 8,
* with the inputs half an LSB past the threshold of CAL at code 8, so that the
* comparator must cross over. The sources drop to 10 ohm, so that the closed
* short takes nothing off the overdrive.
set lsb = "$&lsb_mv"
set starts = ( 0 15 )
set signs = ( 1 -1 )
let run = 1
while run <= 2
  set k = "$&run"
  let ofs = 1e-3*($mid4 + $signs[$k]*$lsb/2)
  alterparam calh = 1
  alterparam code = 8
  alterparam span = 0
  alterparam tstep = 10u
  alterparam c0 = $starts[$k]
  alterparam dofs = $&ofs
  alterparam rsrc = 10
  reset
  tran 10n 14u 0 20n
  let vdiff = v(A) - v(B)
  meas tran vnode find vdiff at=13.9u
  meas tran tx when v(CMP)=0.6 cross=last
  let decision_us = 1e6*(tx - 10e-6)
  let overdrive_mv = abs(1e3*vnode - $mid4)
  echo "overdrive_from_code$starts[$k]_mv = $&overdrive_mv"
  echo "decision_from_code$starts[$k]_us = $&decision_us"
  let run = run + 1
end
.endc
.end
