* =============================================================================
* ldo_loop.sp               regulator loop gain and phase margin
* =============================================================================

.param vrect=2.0 rload=1e12

* The loop gain is read at the feedback node with the stimulus on the reference
* side, T = v(FB) / (v(VH) - v(FB)), where VH is the halved reference at the
* input pair. The pair sees only the difference, so this equals the gain of the
* loop opened at FB, and the operating point stays that of the closed loop.

* -----------------------------------------------------------------------------
* Rectified rail, reference and regulator
* -----------------------------------------------------------------------------
VRECT vrect 0 {vrect}
Bref  ref 0 V = min(0.6, v(vrect) / 2)
Vac   ref refac dc 0 ac 1
Rref  refac vref 10k
Xbias vrect pb nb bok 0 nartic_bias
Xldo  vrect vref pb nb bok vdd12 0 nartic_ldo
Rload vdd12 0 {rload}
Cout  vdd12 0 20f

* The bias start-up and the start comparator each have a second state, and
* from the default guess the operating point fails and falls back to a
* transient one. These values from a settled transient steer it to the
* regulating state, start mode off.
.nodeset v(pb)={vrect-0.74} v(nb)=0.64 v(bok)={vrect} v(xbias.run)={vrect}
.nodeset v(vdd12)=1.2 v(xldo.x1)=0.6 v(xldo.x2)={vrect-0.64} v(xldo.d2)={vrect-0.7}
.nodeset v(xldo.start)=0 v(xldo.startb)={vrect} v(xldo.cn)=0 v(xldo.co)=0.95
.nodeset v(xldo.tx)=0.36 v(xldo.g)={vrect} v(xldo.dg)={vrect} v(xldo.k)=0.57
.nodeset v(xldo.q)=0 v(xldo.cs)=0.57

.control
set num_threads=1
set pm_worst = 180
set fc_worst = 1e12
set gm_worst = 1e3
set vdd_lo = 9
set vdd_hi = 0

* -----------------------------------------------------------------------------
* Loads 0, 1 uA and 20 uA
* -----------------------------------------------------------------------------
* A gain margin of 200 dB stands for a phase that never reaches -180 deg.
* -----------------------------------------------------------------------------
foreach load 0ua 1ua 20ua
  if $load = 0ua
    alterparam rload = 1e12
  else
    if $load = 1ua
      alterparam rload = 1.2e6
    else
      alterparam rload = 60e3
    end
  end
  reset
  op
  let vop = v(vdd12)
  set vopv = "$&vop"
  let lo_prev = $vdd_lo
  let hi_prev = $vdd_hi
  if vop < lo_prev
    set vdd_lo = "$&vop"
  end
  if vop > hi_prev
    set vdd_hi = "$&vop"
  end

  ac dec 40 0.1 100meg
  let t = v(xldo.fb) / (v(xldo.vh) - v(xldo.fb))
  let mag = db(t)
  let pm = 180 + 180 * cph(t) / pi
  meas ac fc when mag=0 fall=1
  meas ac pmc find pm when mag=0 fall=1

  * gain margin where the loop phase first reaches -180 deg, none if it never does
  let gmc = 200
  let k = 1
  let n = length(pm)
  dowhile k < n
    if pm[k] <= 0 and pm[k-1] > 0
      let gmc = -mag[k]
      break
    end
    let k = k + 1
  end

  let fck = fc / 1e3
  echo "crossover_khz_$load = $&fck"
  echo "phase_margin_deg_$load = $&pmc"
  echo "gain_margin_db_$load = $&gmc"
  echo "vdd12_v_$load = $vopv"
  let pm_prev = $pm_worst
  let fc_prev = $fc_worst
  let gm_prev = $gm_worst
  if pmc < pm_prev
    set pm_worst = "$&pmc"
  end
  if fck < fc_prev
    set fc_worst = "$&fck"
  end
  if gmc < gm_prev
    set gm_worst = "$&gmc"
  end
  setplot const
end

echo "op_vdd12_min_v = $vdd_lo"
echo "op_vdd12_max_v = $vdd_hi"
echo "phase_margin_deg = $pm_worst"
echo "gain_margin_db = $gm_worst"
echo "crossover_min_khz = $fc_worst"
.endc

.end
