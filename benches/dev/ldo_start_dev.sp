* ldo_start_dev: one start of nartic_ldo with its internal nodes
* =============================================================================
* ldo_start_dev.sp          one regulator start with its internal nodes
* =============================================================================

* tramp and vtop set the rail ramp, rload the load. The record holds the
* nodes that decide the start: the bias flag, the start comparator, the pass
* gate, the held X1 and the servo node Q.
.param tramp=10u vtop=3.3 rload=60k

VRECT vrect 0 pwl(0 0 1u 0 {1u+tramp} {vtop})
Bref  ref 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref  ref vref 10k
Xbias vrect pb nb bok 0 nartic_bias
Xldo  vrect vref pb nb bok vdd12 0 nartic_ldo
Rload vdd12 0 {rload}
Cout  vdd12 0 20f

.control
set num_threads=1
save v(vrect) v(bok) v(vdd12) v(xldo.x1) v(xldo.x2) v(xldo.start) v(xldo.g) v(xldo.dg) v(xldo.q)
tran 10n 40u 0 20n
meas tran tbok when v(bok)=0.6 rise=last
meas tran tvalid when v(vdd12)=1.14 rise=last
meas tran peak max v(vdd12)
let start_us = (tvalid - tbok) * 1e6
echo "start_us = $&start_us"
echo "peak_v = $&peak"
wrdata ldo_start_dev.dat v(vrect) v(bok) v(vdd12) v(xldo.x1) v(xldo.x2) v(xldo.start) v(xldo.g) v(xldo.dg) v(xldo.q)
.endc

.end
