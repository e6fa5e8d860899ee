* demod_dev: idle currents and one pause through nartic_demod with stand-ins
* =============================================================================
* demod_dev.sp              one ASK pause through nartic_demod, stand-ins
* =============================================================================

.include spice/nartic_demod.spice

* The rail sits at the corner's vrect, and the antenna peak lies vdrop above
* it. In the pause the antenna falls by lad, the replica current by idrop and
* the rail by sag.
.param vdrop=0.3 lad=0.1 sag=0.1 ibr0=0.25u idrop=0.4
.param f=13.56e6 tp=45u code=8

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The bias and the replica stand-in run from their own copies of the rail, so
* i(VR) is the demodulator alone. Supplies ramp up from 0 V in 1 us, since an operating point with
* nartic_bias and the comparator latches does not converge.
VR     VRECT 0 pwl 0 0 1u {vrect} {tp} {vrect} {tp+10.44u} {vrect-sag} {tp+20u} {vrect}
VRI    VRI   0 pwl 0 0 1u {vrect} {tp} {vrect} {tp+10.44u} {vrect-sag} {tp+20u} {vrect}
VRB    VRB   0 pwl 0 0 1u {vrect} {tp} {vrect} {tp+10.44u} {vrect-sag} {tp+20u} {vrect}
VD     VDD12 0 pwl 0 0 1u {vdd}
XBIAS  VRB PB NB BOK 0 nartic_bias
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f

* -----------------------------------------------------------------------------
* Antenna and bridge replica
* -----------------------------------------------------------------------------
* Pause envelope: 1 us edges, 9.44 us at 90%.
BENV   EN  0 v = pwl(time, 0,0, {tp},0, {tp+1u},1, {tp+10.44u},1, {tp+11.44u},0, 1,0)
BLA    LA0 0 v = max(0,  ({vrect}+{vdrop})*(1 - {lad}*v(EN))*sin(2*pi*{f}*time))
BLB    LB0 0 v = max(0, -({vrect}+{vdrop})*(1 - {lad}*v(EN))*sin(2*pi*{f}*time))
RLA    LA0 LA 1k
RLB    LB0 LB 1k

* The replica delivers pulses at twice the carrier, a third of each half
* cycle wide. Their charge falls e-fold for every 73 mV that IBR rises above
* VRECT, as nartic_rect gives at 2.0 V and 25 uA at tt.
BIBR   VRI IBR i = {ibr0}*(1 - {idrop}*v(EN))*3*(abs(sin(2*pi*{f}*time)) > 0.866)*(time > 2u)
+              * exp(-(v(IBR) - v(VRECT))/0.073)

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* CAL is high from 3 to 20 us, then the comparator is preset.
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VCAL   CALS 0 pwl 0 0 3u 0 3.005u {vdd} 20u {vdd} 20.005u 0
VT0    T0S  0 {vdd*bit(code,0)}
VT1    T1S  0 {vdd*bit(code,1)}
VT2    T2S  0 {vdd*bit(code,2)}
VT3    T3S  0 {vdd*bit(code,3)}
RCAL   CALS CAL   1k
RT0    T0S  TRIM0 1k
RT1    T1S  TRIM1 1k
RT2    T2S  TRIM2 1k
RT3    T3S  TRIM3 1k

* sense sources on the antenna pins
VSA    LA LAD 0
VSB    LB LBD 0

XDUT   LAD LBD ILIM IBR VRECT VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_demod
CL     CMP 0 20f

.control
set num_threads=1
save v(xdut.a) v(xdut.b) v(CMP) i(VR) i(VD) i(VSA) i(VSB) v(IBR) v(VRECT)
tran 2n 66u 0 5n
let d = v(xdut.a) - v(xdut.b)
let dibr = v(IBR) - v(VRECT)
meas tran a_v avg v(xdut.a) from=40u to=45u
meas tran ibr_mv avg dibr from=40u to=45u
meas tran lead min d from=45u to=56.44u
meas tran trail max d from=55.44u to=66u
meas tran tfall when v(CMP)=0.6 fall=1 td=40u
meas tran trise when v(CMP)=0.6 rise=1 td=55.44u
meas tran ivr avg i(VR) from=40u to=45u
meas tran ivd avg i(VD) from=40u to=45u
meas tran ila avg i(VSA) from=40u to=45u
meas tran ilb avg i(VSB) from=40u to=45u
let ibr_offset_mv = 1000*ibr_mv
let dip_lead_mv = -1000*lead
let dip_trail_mv = 1000*trail
let fall_us = 1e6*(tfall - 45u)
let rise_us = 1e6*(trise - 55.44u)
let ivrect_ua = -1e6*ivr
let ivdd12_ua = -1e6*ivd
let iant_ua = 1e6*(ila + ilb)
echo "a_v = $&a_v"
echo "ibr_offset_mv = $&ibr_offset_mv"
echo "dip_lead_mv = $&dip_lead_mv"
echo "dip_trail_mv = $&dip_trail_mv"
echo "fall_us = $&fall_us"
echo "rise_us = $&rise_us"
echo "ivrect_ua = $&ivrect_ua"
echo "ivdd12_ua = $&ivdd12_ua"
echo "iant_ua = $&iant_ua"
.endc
.end
