* pause_dev: two 10% pauses through nartic_denv and nartic_dcmp in each regime
* =============================================================================
* pause_dev.sp              pauses at the comparator in the three regimes
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice
.include ../spice/nartic_demod.spice

* regime 1: power-limited, the field servos the rail to vset, no shunt
* regime 2: onset of limiting, a held shunt servos the rail to vset at vind
* regime 3: shunt-dominated, the same at the strongest field
.param regime=1 vind=0.12 vset=1.5 env0=1 gshunt0=0 iload=30u code=8
.param tfreeze=38u tp1=45u tp2=63.88u

* -----------------------------------------------------------------------------
* Field and pauses
* -----------------------------------------------------------------------------
* Both servos stop at tfreeze, so the field and the shunt conductance are
* fixed through the pauses, as the limiter's hold keeps them.
CSRV   SRV 0 1p IC={env0}
BSRV   0 SRV I = (time < {tfreeze}) * ({regime} == 1) * 1e-8 * {env0} * tanh(({vset} - V(VRECT)) / 0.05)
VPAU   PAU 0 PWL(0 1 {tp1} 1 {tp1+1u} 0.9 {tp1+10.44u} 0.9 {tp1+11.44u} 1
+ {tp2} 1 {tp2+1u} 0.9 {tp2+10.44u} 0.9 {tp2+11.44u} 1)
BENV   ENV 0 V = V(SRV) * V(PAU)
XRDR   LA LB ENV reader vind={vind}

* Held shunt between LA and LB, standing in for the limiter. vset stays below
* the knee of the limiter inside nartic_rect, which then draws nothing.
CGSH   GSH 0 1p IC={gshunt0 * 1e6}
BGSH   0 GSH I = (time < {tfreeze}) * ({regime} > 1) * 2e-8 * {gshunt0 * 1e6} * tanh((V(VRECT) - {vset}) / 0.05)
BSH    LA LB I = max(V(GSH), 0) * 1e-6 * V(LA, LB)

* -----------------------------------------------------------------------------
* Front end around the demodulator
* -----------------------------------------------------------------------------
XRF    LA LB VRECT VREF06 TXD ILIM IBRR 0 nartic_rf
XREF   VRECT VREF06 vref
RTXD   TXD 0 1k
BLOAD  VRECT 0 I = {iload} * min(1, max(V(VRECT), 0) / 0.5)

* The storage capacitor sits inside nartic_rf, out of reach of .ic, so the
* rail is pulled to vset through 100 ohm for the first 3 us.
BPRE   VRECT 0 I = (time < 3u) * (V(VRECT) - {vset}) / 100

* bias with the wire loads of nartic_ctl
XBIAS  VRECT PB NB BOK 0 nartic_bias
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f

* sense sources: rail, bridge replica and antenna pins of the demodulator
VSR    VRECT VRD 0
VSI    IBRR IBR 0
VSA    LA LAD 0
VSB    LB LBD 0

VD     VDS 0 PWL(0 0 1u {vdd})
RD     VDS VDD12 1k
CD     VDD12 0 100p

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* CAL is high from 30 to 38 us, as the servo settles, and then falls, so the
* comparator is preset ahead of the pauses.
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VCAL   CALS 0 PWL(0 0 30u 0 30.005u {vdd} 38u {vdd} 38.005u 0)
VT0    T0S  0 {vdd*bit(code,0)}
VT1    T1S  0 {vdd*bit(code,1)}
VT2    T2S  0 {vdd*bit(code,2)}
VT3    T3S  0 {vdd*bit(code,3)}
RCAL   CALS CAL   1k
RT0    T0S  TRIM0 1k
RT1    T1S  TRIM1 1k
RT2    T2S  TRIM2 1k
RT3    T3S  TRIM3 1k

XDEM   LAD LBD ILIM IBR VRD VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_demod
CCMP   CMP 0 20f

.option reltol=1e-3
.csparam vindc={vind}

.control
set num_threads=1
save v(vrect) v(xdem.a) v(xdem.b) v(cmp) v(ibr) v(srv) v(gsh) i(vsr) i(vsi) i(vsa) i(vsb) v(xdem.xenv.e)
tran 2n 85u 0 2n uic

let d = v(xdem.a) - v(xdem.b)
let t1 = 45e-6
let t1e = 55.44e-6
let t2 = 63.88e-6
let t2e = 74.32e-6

* operating point before the pauses
meas tran vrect_v avg v(vrect) from=40u to=45u
meas tran vrect_pause_min_v min v(vrect) from=45u to=85u
meas tran field avg v(srv) from=40u to=45u
meas tran gshunt avg v(gsh) from=40u to=45u
meas tran a_v avg v(xdem.a) from=40u to=45u
meas tran e_v avg v(xdem.xenv.e) from=40u to=45u
meas tran ibr_before avg i(vsi) from=40u to=45u
meas tran ibr_pause avg i(vsi) from=48u to=55u
meas tran ibr_after avg i(vsi) from=57u to=62u
let dibr = v(ibr) - v(vrect)
meas tran ibr_vmax max dibr from=40u to=85u
meas tran ibr_vmin min dibr from=40u to=85u
meas tran idem avg i(vsr) from=40u to=45u
meas tran ila avg i(vsa) from=40u to=45u
meas tran ilb avg i(vsb) from=40u to=45u

* dips at both edges of both pauses, the comparator's delays, and the worst
* A - B from 4 us after each edge to the next edge, where it must not turn back
meas tran lead1 min d from=45u to=56.44u
meas tran trail1 max d from=55.44u to=63.88u
meas tran lead2 min d from=63.88u to=75.32u
meas tran trail2 max d from=74.32u to=85u
meas tran hold1 max d from=49u to=55.44u
meas tran keep1 min d from=59.44u to=63.88u
meas tran hold2 max d from=67.88u to=74.32u
meas tran keep2 min d from=78.32u to=85u
meas tran tf1 when v(cmp)=0.6 fall=1 td=40u
meas tran tr1 when v(cmp)=0.6 rise=1 td=40u
meas tran tf2 when v(cmp)=0.6 fall=2 td=40u
meas tran tr2 when v(cmp)=0.6 rise=2 td=40u

let field_v = $&vindc * field
let gshunt_ms = 1e-3 * gshunt
let ibr_before_ua = 1e6 * ibr_before
let ibr_pause_ua = 1e6 * ibr_pause
let ibr_after_ua = 1e6 * ibr_after
let ibr_vmax_mv = 1e3 * ibr_vmax
let ibr_vmin_mv = 1e3 * ibr_vmin
let idem_ua = 1e6 * idem
let iant_ua = 1e6 * (ila + ilb)
let dip_lead1_mv = -1e3 * lead1
let dip_trail1_mv = 1e3 * trail1
let dip_lead2_mv = -1e3 * lead2
let dip_trail2_mv = 1e3 * trail2
let hold_lead1_mv = 1e3 * hold1
let hold_trail1_mv = 1e3 * keep1
let hold_lead2_mv = 1e3 * hold2
let hold_trail2_mv = 1e3 * keep2

* edges of CMP from 40 us on, counted by crossings; two pauses give 4
let cmp_edges = 0
let tlast = 40e-6
let k = 1
while k <= 8
  meas tran tcross when v(cmp)=0.6 cross=$&k td=40u
  if tcross > tlast
    let cmp_edges = k
    let tlast = tcross
  end
  let k = k + 1
end
let fall1_us = 1e6 * (tf1 - t1)
let rise1_us = 1e6 * (tr1 - t1e)
let fall2_us = 1e6 * (tf2 - t2)
let rise2_us = 1e6 * (tr2 - t2e)
echo "vrect_v = $&vrect_v"
echo "vrect_pause_min_v = $&vrect_pause_min_v"
echo "field_v = $&field_v"
echo "gshunt_ms = $&gshunt_ms"
echo "e_v = $&e_v"
echo "a_v = $&a_v"
echo "ibr_before_ua = $&ibr_before_ua"
echo "ibr_pause_ua = $&ibr_pause_ua"
echo "ibr_after_ua = $&ibr_after_ua"
echo "ibr_vmax_mv = $&ibr_vmax_mv"
echo "ibr_vmin_mv = $&ibr_vmin_mv"
echo "idem_ua = $&idem_ua"
echo "iant_ua = $&iant_ua"
echo "dip_lead1_mv = $&dip_lead1_mv"
echo "dip_trail1_mv = $&dip_trail1_mv"
echo "dip_lead2_mv = $&dip_lead2_mv"
echo "dip_trail2_mv = $&dip_trail2_mv"
echo "hold_lead1_mv = $&hold_lead1_mv"
echo "hold_trail1_mv = $&hold_trail1_mv"
echo "hold_lead2_mv = $&hold_lead2_mv"
echo "hold_trail2_mv = $&hold_trail2_mv"
echo "cmp_edges = $&cmp_edges"
echo "fall1_us = $&fall1_us"
echo "rise1_us = $&rise1_us"
echo "fall2_us = $&fall2_us"
echo "rise2_us = $&rise2_us"
wrdata pause_dev.txt v(vrect) v(xdem.a) v(xdem.b) v(cmp) i(vsi) v(srv) v(gsh) v(xdem.xenv.e)
.endc
.end
