* pause_env_dev: envelope and replica at A through two pauses, real limiter
* =============================================================================
* pause_env_dev.sp          envelope and bridge replica at A in a pause
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice

.param vind = 0.4
.param sgh0 = 1.0
.param iload = 30u

* -----------------------------------------------------------------------------
* Field and pauses
* -----------------------------------------------------------------------------
* Started near the settled state, so the pauses come at 25 us rather than
* 40 us as in frame. Spacing, depth and ramps are those of frame.
VENV   ENV 0 PWL(0 0 0.5u 0 2.5u 1 25u 1 26u 0.9 34.44u 0.9 35.44u 1
+ 43.88u 1 44.88u 0.9 53.32u 0.9 54.32u 1)
XRDR   LA LB ENV reader vind={vind}

* -----------------------------------------------------------------------------
* Front end, bias and envelope
* -----------------------------------------------------------------------------
XRF    LA LB VR VREF06 0 ILIM IBRX 0 nartic_rf
XREF   VR VREF06 vref
ILOAD  VR 0 {iload}

XBIAS  VR PB NB BOK 0 nartic_bias
XWPB   PB 0 cparasitic C=30f
XWNB   NB 0 cparasitic C=30f
XWBOK  BOK 0 cparasitic C=20f

VIBR   IBRX IBR 0
XWIBR  IBR 0 cparasitic C=20f
XENV   LA LB ILIM IBR VR PB NB A B 0 nartic_denv

* B would take 30 us to reach A from .ic, so it is pulled to A through
* 100 kohm for the first 15 us.
BPRE   B 0 I = (time < 15u) * (V(B) - V(A)) / 100k

* comparator inputs
XWA    A 0 cparasitic C=10f
XWB    B 0 cparasitic C=10f

.ic v(VR)=2.69 v(xrf.xcs.1)=2.69 v(xrf.xrect.xch.1)={sgh0}
+ v(xrf.xrect.xcvl.1)=2.45 v(xrf.xrect.xcap.1)=2.7
+ v(ibr)=2.69 v(xenv.e)=2.6
.option reltol=1e-3 vntol=1e-5 abstol=1e-11
.csparam vindc={vind}

.control
set num_threads=1
save v(vr) v(a) v(b) v(xenv.e) v(xenv.ae) v(xenv.vg) v(ibr) i(vibr)
+ v(xrf.xrect.vlim) v(xrf.xrect.pd) v(xrf.xrect.sgh) v(la) v(lb)
tran 2n 62u 0 2n uic

let d = v(a) - v(b)
let drive = v(xrf.xrect.vlim) - v(xrf.xrect.pd)
let t1 = 25e-6
let t2 = 43.88e-6
let tw = 9.44e-6

* before the first pause
meas tran vr_v avg v(vr) from=20u to=25u
meas tran e_v avg v(xenv.e) from=20u to=25u
meas tran a_v avg v(a) from=20u to=25u
meas tran d0 avg d from=20u to=25u
meas tran ibr0 avg i(vibr) from=20u to=25u
meas tran drive0 avg drive from=20u to=25u

* inside each pause, 3 us after its start and at its end
foreach k 1 2
  if $k = 1
    let ts = t1
  else
    let ts = t2
  end
  let ta = ts + 3e-6
  let tb = ts + 9.4e-6
  let te = ts + tw
  let tf = te + 4e-6
  let tg = te + 8e-6
  meas tran dlead min d from=$&ts to=$&ta
  meas tran dhold max d from=$&ta to=$&te
  meas tran dtrail max d from=$&te to=$&tf
  meas tran dkeep min d from=$&tf to=$&tg
  meas tran vr_end find v(vr) at=$&tb
  meas tran e_a find v(xenv.e) at=$&ta
  meas tran e_b find v(xenv.e) at=$&tb
  let ta0 = ta - 0.5e-6
  let ta1 = ta + 0.5e-6
  let tb0 = tb - 1e-6
  meas tran i_a avg i(vibr) from=$&ta0 to=$&ta1
  meas tran i_b avg i(vibr) from=$&tb0 to=$&tb
  meas tran a_a find v(a) at=$&ta
  meas tran a_b find v(a) at=$&tb
  meas tran drive_b find drive at=$&tb
  let dip_lead_mv = -1e3 * dlead
  let hold_mv = 1e3 * dhold
  let dip_trail_mv = 1e3 * dtrail
  let keep_mv = 1e3 * dkeep
  let e_drop_mv = 1e3 * (e_v - e_a)
  let e_back_mv = 1e3 * (e_b - e_a)
  let ibr_drop_na = 1e9 * (ibr0 - i_a)
  let ibr_back_na = 1e9 * (i_b - i_a)
  let a_back_mv = 1e3 * (a_b - a_a)
  let vr_sag_mv = 1e3 * (vr_v - vr_end)
  let drive_pct = 100 * (drive_b - drive0) / drive0
  echo "dip_lead_mv_$k = $&dip_lead_mv"
  echo "hold_mv_$k = $&hold_mv"
  echo "dip_trail_mv_$k = $&dip_trail_mv"
  echo "keep_mv_$k = $&keep_mv"
  echo "e_drop_mv_$k = $&e_drop_mv"
  echo "e_back_mv_$k = $&e_back_mv"
  echo "ibr_drop_na_$k = $&ibr_drop_na"
  echo "ibr_back_na_$k = $&ibr_back_na"
  echo "a_back_mv_$k = $&a_back_mv"
  echo "vr_sag_mv_$k = $&vr_sag_mv"
  echo "drive_pct_$k = $&drive_pct"
end

let field_v = vindc
let ibr0_na = 1e9 * ibr0
let d0_mv = 1e3 * d0
let drive0_mv = 1e3 * drive0
echo "field_v = $&field_v"
echo "vr_v = $&vr_v"
echo "e_v = $&e_v"
echo "a_v = $&a_v"
echo "d0_mv = $&d0_mv"
echo "ibr0_na = $&ibr0_na"
echo "drive0_mv = $&drive0_mv"
linearize
set wr_singlescale
set wr_vecnames
wrdata pause_env_dev.dat v(vr) v(a) v(b) v(xenv.e) v(xenv.ae) v(xenv.vg) v(ibr) i(vibr) drive
.endc
.end
