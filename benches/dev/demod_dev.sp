* demod_dev: pause through envelope and comparator
* =============================================================================
* demod_dev.sp              one ASK pause through nartic_demod
* =============================================================================

.include spice/nartic_demod.spice

* Weak field by default: the antenna peak falls 10% in the pause and VRECT sags
* from 1.5 to 1.3 V. For the strongest field use vp=3.35 vr=3.3 sag=0 lad=0
* ilim=23u, where the pause reaches the comparator through ILIM alone.
.param vp=1.55 vr=1.5 sag=0.2 lad=0.1 ilim=0 idrop=0.1 ilshape=1
.param f=13.56e6 tp=45u tcal=30u code=8

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The bias runs from its own copy of VRECT, so i(VR) is the demodulator alone.
* Supplies ramp up from 0 V in 1 us, since an operating point with nartic_bias
* and the comparator latches does not converge.
VR     VRECT 0 pwl 0 0 1u {vr} {tp} {vr} {tp+7u} {vr-sag} {tp+11.44u} {vr-sag} {tp+14u} {vr}
VRB    VRB   0 pwl 0 0 1u {vr} {tp} {vr} {tp+7u} {vr-sag} {tp+11.44u} {vr-sag} {tp+14u} {vr}
VD     VDD12 0 pwl 0 0 1u {vdd}
XBIAS  VRB PB NB BOK 0 nartic_bias

* -----------------------------------------------------------------------------
* Antenna and limiter replica
* -----------------------------------------------------------------------------
* Pause envelope: 1 us edges, 9.44 us at 90%.
BENV   EN  0 v = pwl(time, 0,0, {tp},0, {tp+1u},1, {tp+10.44u},1, {tp+11.44u},0, 1,0)
BLA    LA0 0 v = max(0,  {vp}*(1 - {lad}*v(EN))*sin(2*pi*{f}*time))
BLB    LB0 0 v = max(0, -{vp}*(1 - {lad}*v(EN))*sin(2*pi*{f}*time))
RLA    LA0 LA 1k
RLB    LB0 LB 1k

* ILIM sinks current like the drain of the shunt replica: DC (ilshape=1) or
* the full-wave shape of the shunt current at 27 MHz (ilshape=0).
BIL    ILIM 0 i = {ilim}*(1 - {idrop}*v(EN))*({ilshape} + (1 - {ilshape})*abs(sin(2*pi*{f}*time)))

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
VCAL   CALS 0 pwl 0 0 3u 0 3.005u {vdd} {tcal} {vdd} {tcal+5n} 0
VT0    T0S  0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1    T1S  0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2    T2S  0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3    T3S  0 {vdd*(floor(code/8)-2*floor(code/16))}
RCAL   CALS CAL   1k
RT0    T0S  TRIM0 1k
RT1    T1S  TRIM1 1k
RT2    T2S  TRIM2 1k
RT3    T3S  TRIM3 1k

XDUT   LA LB ILIM IBR VRECT VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_demod
CL     CMP 0 20f

.control
set num_threads=1
save v(xdut.a) v(xdut.b) v(CMP) i(VR) i(VD) v(ILIM)
tran 2n 70u 0 5n
let d = v(xdut.b) - v(xdut.a)
meas tran a_level_v avg v(xdut.a) from=43u to=45u
meas tran dip_mv_raw max d from=45u to=56.44u
meas tran rise_mv_raw min d from=55u to=70u
meas tran cmp_before min v(CMP) from=35u to=45u
meas tran cmp_after min v(CMP) from=62u to=70u
meas tran tfall when v(CMP)=0.6 fall=1 td=45u
meas tran trise when v(CMP)=0.6 rise=1 td=56.44u
meas tran ivr avg i(VR) from=38u to=45u
meas tran ivd avg i(VD) from=38u to=45u
let dip_mv = 1000*dip_mv_raw
let rise_mv = -1000*rise_mv_raw
let fall_us = 1e6*(tfall - 45u)
let rise_us = 1e6*(trise - 56.44u)
let ivrect_ua = -1e6*ivr
let ivdd12_ua = -1e6*ivd
echo "dip_mv = $&dip_mv"
echo "rise_mv = $&rise_mv"
echo "cmp_before_v = $&cmp_before"
echo "cmp_after_v = $&cmp_after"
echo "fall_us = $&fall_us"
echo "rise_us = $&rise_us"
echo "ivrect_ua = $&ivrect_ua"
echo "ivdd12_ua = $&ivdd12_ua"
.endc
.end
