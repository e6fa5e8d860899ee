* =============================================================================
* ldo_reg.sp                regulated rail over the rectified rail range
* =============================================================================

.param vrect=2.0 kreg=1 vstart=1.5 tramp=0.3u

* -----------------------------------------------------------------------------
* Rectified rail
* -----------------------------------------------------------------------------
* VREG makes the regulation sweep (onset, 1.5 V, slow ramp to 3.3 V and back)
* and VSTART the start-up ramps. Each run enables one of them through kreg.
VREG   vrect vs pwl(0 0 1u 0 2u {1.5*kreg} 150u {1.5*kreg} 350u {3.3*kreg} 370u {3.3*kreg} 570u {1.5*kreg} 600u {1.5*kreg})
VSTART vs 0 pwl(0 0 1u 0 {1u+tramp} {vstart*(1-kreg)})

* -----------------------------------------------------------------------------
* Unloaded regulator
* -----------------------------------------------------------------------------
Bref0  ref0 0 V = min(0.6, v(vrect) / 2)
Rref0  ref0 vref0 10k
Xbias0 vrect pb0 nb0 bok0 0 nartic_bias
Xldo0  vrect vref0 pb0 nb0 bok0 vdd0 0 nartic_ldo
Cout0  vdd0 0 20f

* -----------------------------------------------------------------------------
* Regulator at 20 uA
* -----------------------------------------------------------------------------
Bref20  ref20 0 V = min(0.6, v(vrect) / 2)
Rref20  ref20 vref20 10k
Xbias20 vrect pb20 nb20 bok20 0 nartic_bias
Xldo20  vrect vref20 pb20 nb20 bok20 vdd20 0 nartic_ldo
Rload20 vdd20 0 60k
Cout20  vdd20 0 20f

.save v(vrect) v(vdd0) v(vdd20)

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
* Start-up from rail ramps
* -----------------------------------------------------------------------------
* start runs from the rail passing 1.5 V to the last rise of VDD12 through
* 1.14 V, so a rail that touches 1.14 V and sags back is not counted as valid
set start_worst = 0
alterparam kreg = 0
foreach vs 1.5 2.0 3.3
  foreach tr 0.3e-6 10e-6
    alterparam vstart = $vs
    alterparam tramp = $tr
    reset
    tran 20n 60u 0 50n
    meas tran trail when v(vrect)=1.499 rise=1
    meas tran tvalid0 when v(vdd0)=1.14 rise=last
    meas tran tvalid20 when v(vdd20)=1.14 rise=last
    meas tran speak0 max v(vdd0)
    meas tran speak20 max v(vdd20)
    meas tran tail0 min v(vdd0) from=50u to=60u
    meas tran tail20 min v(vdd20) from=50u to=60u
    let start = (max(tvalid0, tvalid20) - trail) * 1e6
    if start < 0
      let start = 0
    end
    echo "rail $vs V in $tr s: start $&start us, peak $&speak0 / $&speak20 V, end $&tail0 / $&tail20 V"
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
end

echo "vout_peak_v = $peak_worst"
echo "start_us = $start_worst"
.endc

.end
