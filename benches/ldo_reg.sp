* =============================================================================
* ldo_reg.sp                regulated rail, start-up and supply current
* =============================================================================

.param vrect=2.0 kreg=1 vstart=1.5 tramp=0.3u konset=0

* -----------------------------------------------------------------------------
* Rectified rail
* -----------------------------------------------------------------------------
* VREG makes the regulation sweep (onset, 1.5 V, slow ramp to 3.3 V and back),
* VSTART the start-up ramps and VONSET a carrier onset at twice the weakest
* field. Each run enables one of them through kreg and konset.
VREG   vrect vs pwl(0 0 1u 0 2u {1.5*kreg} 150u {1.5*kreg} 350u {3.3*kreg} 370u {3.3*kreg} 570u {1.5*kreg} 600u {1.5*kreg})
VSTART vs vo pwl(0 0 1u 0 {1u+tramp} {vstart*(1-kreg)*(1-konset)})
VONSET vo 0 pwl(0 0 1u 0 13u {1.5*konset} 37u {3.0*konset})

* -----------------------------------------------------------------------------
* Unloaded regulator
* -----------------------------------------------------------------------------
Bref0  ref0 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref0  ref0 vref0 10k
Xbias0 vrect pb0 nb0 bok0 0 nartic_bias
VI0    vrect vin0 0
Xldo0  vin0 vref0 pb0 nb0 bok0 vdd0 0 nartic_ldo
Cout0  vdd0 0 20f

* -----------------------------------------------------------------------------
* Regulator at 20 uA
* -----------------------------------------------------------------------------
Bref20  ref20 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref20  ref20 vref20 10k
Xbias20 vrect pb20 nb20 bok20 0 nartic_bias
VI20    vrect vin20 0
Xldo20  vin20 vref20 pb20 nb20 bok20 vdd20 0 nartic_ldo
Rload20 vdd20 0 60k
Cout20  vdd20 0 20f

.save v(vrect) v(vdd0) v(vdd20) v(bok0) v(bok20) i(vi0) i(vi20)

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Regulation sweep
* -----------------------------------------------------------------------------
tran 0.1u 600u 0 0.5u

* regulation window starts once the regulator has settled at 1.5 V
meas tran min0 min v(vdd0) from=130u to=600u
meas tran max0 max v(vdd0) from=130u to=600u
meas tran min20 min v(vdd20) from=130u to=600u
meas tran max20 max v(vdd20) from=130u to=600u
meas tran peak0 max v(vdd0) from=0 to=600u
meas tran peak20 max v(vdd20) from=0 to=600u

* supply current of the regulator on the 1.5 V and 3.3 V plateaus, load excluded
meas tran ia0 avg i(vi0) from=130u to=150u
meas tran ib0 avg i(vi0) from=350u to=370u
meas tran ia20 avg i(vi20) from=130u to=150u
meas tran ib20 avg i(vi20) from=350u to=370u
meas tran va20 avg v(vdd20) from=130u to=150u
meas tran vb20 avg v(vdd20) from=350u to=370u
let iq0_ua = max(ia0, ib0) * 1e6
let iq20_ua = max(ia20 - va20 / 60e3, ib20 - vb20 / 60e3) * 1e6
let ldo_iq_ua = max(iq0_ua, iq20_ua)
echo "ldo_iq_0ua_ua = $&iq0_ua"
echo "ldo_iq_20ua_ua = $&iq20_ua"
echo "ldo_iq_ua = $&ldo_iq_ua"

let vout_min_v = min(min0, min20)
let vout_max_v = max(max0, max20)
set peak_worst = "$&peak0"
let peak_prev = $peak_worst
if peak20 > peak_prev
  set peak_worst = "$&peak20"
end
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"

* -----------------------------------------------------------------------------
* Start-up from rail ramps and a carrier onset
* -----------------------------------------------------------------------------
* start runs from BOK rising to the last rise of VDD12 through 1.14 V, so a
* rail that touches 1.14 V and sags back is not counted as valid
set start_worst = 0
alterparam kreg = 0
foreach run 1 2 3 4 5 6 7
  if $run = 7
    alterparam konset = 1
    alterparam vstart = 0
    set label = "onset"
  else
    alterparam konset = 0
    if $run < 3
      alterparam vstart = 1.5
    else
      if $run < 5
        alterparam vstart = 2.0
      else
        alterparam vstart = 3.3
      end
    end
    let odd = $run - 2 * floor($run / 2)
    if odd = 1
      alterparam tramp = 0.3u
      set label = "ramp 0.3 us"
    else
      alterparam tramp = 10u
      set label = "ramp 10 us"
    end
  end
  reset
  tran 20n 50u 0 50n
  meas tran tbok0 when v(bok0)=0.6 rise=last
  meas tran tbok20 when v(bok20)=0.6 rise=last
  meas tran tvalid0 when v(vdd0)=1.14 rise=last
  meas tran tvalid20 when v(vdd20)=1.14 rise=last
  meas tran speak0 max v(vdd0)
  meas tran speak20 max v(vdd20)
  meas tran tail0 min v(vdd0) from=40u to=50u
  meas tran tail20 min v(vdd20) from=40u to=50u
  meas tran vend find v(vrect) at=50u
  let start = max(tvalid0 - tbok0, tvalid20 - tbok20) * 1e6
  if start < 0
    let start = 0
  end
  echo "$label to $&vend V: start $&start us, peak $&speak0 / $&speak20 V, end $&tail0 / $&tail20 V"
  let start_prev = $start_worst
  if start > start_prev
    set start_worst = "$&start"
  end
  let peak_prev = $peak_worst
  if speak0 > peak_prev
    set peak_worst = "$&speak0"
  end
  let peak_prev = $peak_worst
  if speak20 > peak_prev
    set peak_worst = "$&speak20"
  end
end

echo "vout_peak_v = $peak_worst"
echo "start_us = $start_worst"
.endc

.end
