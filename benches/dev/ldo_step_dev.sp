* ldo_step_dev: load steps on the settled regulator
* =============================================================================
* ldo_step_dev.sp           load steps on the settled regulator
* =============================================================================

* Steps of 1 to 20 uA and back, with 0.1 us edges, show the settling that
* the loop gain of ldo_loop predicts.

.param vrect=2.0

VRECT vrect 0 pwl(0 0 1u 0 3u {vrect})
Bref  ref 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref  ref vref 10k
Xbias vrect pb nb bok 0 nartic_bias
Xldo  vrect vref pb nb bok vdd12 0 nartic_ldo
Cout  vdd12 0 20f
Iload vdd12 0 pwl(0 1u 60u 1u 60.1u 20u 100u 20u 100.1u 1u)

.control
set num_threads=1
tran 20n 140u 0 50n
meas tran vpre avg v(vdd12) from=50u to=60u
meas tran vmid avg v(vdd12) from=90u to=100u
meas tran dip min v(vdd12) from=60u to=100u
meas tran over max v(vdd12) from=100u to=140u
meas tran ring_up pp v(vdd12) from=80u to=100u
meas tran ring_dn pp v(vdd12) from=125u to=140u
let dip_mv = (vpre - dip) * 1e3
let over_mv = (over - vmid) * 1e3
let load_reg_mv = (vpre - vmid) * 1e3
let ring_mv = max(ring_up, ring_dn) * 1e3
echo "dip_mv = $&dip_mv"
echo "overshoot_mv = $&over_mv"
echo "load_regulation_mv = $&load_reg_mv"
echo "ripple_after_mv = $&ring_mv"
.endc

.end
