* =============================================================================
* ldo_loop.sp               regulator loop gain and phase margin
* =============================================================================

.param vrect=2.0

* The loop gain is read at the feedback node with the stimulus on the reference
* side, T = v(FB) / (v(VREF06) - v(FB)). The input pair sees only the difference,
* so this equals the gain of the loop opened at FB, and the operating point stays
* that of the closed loop.

* -----------------------------------------------------------------------------
* Rectified rail
* -----------------------------------------------------------------------------
VRECT vrect 0 {vrect}

* -----------------------------------------------------------------------------
* No load
* -----------------------------------------------------------------------------
Bref0   ref0 0 V = min(0.6, v(vrect) / 2)
Vac0    ref0 refac0 dc 0 ac 1
Rref0   refac0 vref0 10k
Xbias0  vrect pb0 nb0 bok0 0 nartic_bias
Xldo0   vrect vref0 pb0 nb0 bok0 vdd0 0 nartic_ldo
Cout0   vdd0 0 20f

* -----------------------------------------------------------------------------
* 1 uA load
* -----------------------------------------------------------------------------
Bref1   ref1 0 V = min(0.6, v(vrect) / 2)
Vac1    ref1 refac1 dc 0 ac 1
Rref1   refac1 vref1 10k
Xbias1  vrect pb1 nb1 bok1 0 nartic_bias
Xldo1   vrect vref1 pb1 nb1 bok1 vdd1 0 nartic_ldo
Rload1  vdd1 0 1.2meg
Cout1   vdd1 0 20f

* -----------------------------------------------------------------------------
* 20 uA load
* -----------------------------------------------------------------------------
Bref20  ref20 0 V = min(0.6, v(vrect) / 2)
Vac20   ref20 refac20 dc 0 ac 1
Rref20  refac20 vref20 10k
Xbias20 vrect pb20 nb20 bok20 0 nartic_bias
Xldo20  vrect vref20 pb20 nb20 bok20 vdd20 0 nartic_ldo
Rload20 vdd20 0 60k
Cout20  vdd20 0 20f

.control
set num_threads=1

* operating point, bias started and rail regulated
op
let ib0 = @n.xbias0.xm3.nsg13_hv_pmos[ids] * 1e9
let ib1 = @n.xbias1.xm3.nsg13_hv_pmos[ids] * 1e9
let ib20 = @n.xbias20.xm3.nsg13_hv_pmos[ids] * 1e9
let bias_na = min(abs(ib0), min(abs(ib1), abs(ib20)))
let vdd_min = min(v(vdd0), min(v(vdd1), v(vdd20)))
let vdd_max = max(v(vdd0), max(v(vdd1), v(vdd20)))
echo "bias_na = $&bias_na"
echo "op_vdd12_min_v = $&vdd_min"
echo "op_vdd12_max_v = $&vdd_max"

ac dec 40 0.1 100meg

* loop gain of each load
let t0 = v(xldo0.fb) / (v(vref0) - v(xldo0.fb))
let t1 = v(xldo1.fb) / (v(vref1) - v(xldo1.fb))
let t20 = v(xldo20.fb) / (v(vref20) - v(xldo20.fb))
let mag0 = db(t0)
let mag1 = db(t1)
let mag20 = db(t20)
let pm0 = 180 + 180 * cph(t0) / pi
let pm1 = 180 + 180 * cph(t1) / pi
let pm20 = 180 + 180 * cph(t20) / pi

meas ac fc0 when mag0=0 fall=1
meas ac fc1 when mag1=0 fall=1
meas ac fc20 when mag20=0 fall=1
meas ac pm_0ua_deg find pm0 when mag0=0 fall=1
meas ac pm_1ua_deg find pm1 when mag1=0 fall=1
meas ac pm_20ua_deg find pm20 when mag20=0 fall=1
* gain margin where the loop phase first reaches -180 deg above crossover
meas ac m180_0 find mag0 when pm0=0 cross=1
meas ac m180_1 find mag1 when pm1=0 cross=1
meas ac m180_20 find mag20 when pm20=0 cross=1
let gm_0ua_db = -m180_0
let gm_1ua_db = -m180_1
let gm_20ua_db = -m180_20
echo "gm_0ua_db = $&gm_0ua_db"
echo "gm_1ua_db = $&gm_1ua_db"
echo "gm_20ua_db = $&gm_20ua_db"

let phase_margin_deg = min(pm_0ua_deg, min(pm_1ua_deg, pm_20ua_deg))
let fc_min_khz = min(fc0, min(fc1, fc20)) / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_min_khz = $&fc_min_khz"
.endc

.end
