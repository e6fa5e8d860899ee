* =============================================================================
* por_trip.sp               reset thresholds on a slow rectified-rail sweep
* =============================================================================

.param vrect=2.0

* -----------------------------------------------------------------------------
* Rectified rail: slow rise through the release, slow fall through the trip
* -----------------------------------------------------------------------------
VRECT vrect 0 pwl(0 0 1u 0 4u 1.0 250u 2.0 270u 3.3 290u 3.3 690u 0.9)

* -----------------------------------------------------------------------------
* Unloaded rail
* -----------------------------------------------------------------------------
Bref0  ref0 0 V = min(0.6, v(vrect) / 2)
Rref0  ref0 vref0 10k
Xbias0 vrect pb0 nb0 bok0 0 nartic_bias
Xldo0  vrect vref0 pb0 nb0 bok0 vdd0 0 nartic_ldo
Xpor0  vrect vdd0 vref0 pb0 nb0 rstn0 0 nartic_por
Crst0  rstn0 0 20f
Cout0  vdd0 0 20f

* -----------------------------------------------------------------------------
* Rail at 20 uA
* -----------------------------------------------------------------------------
Bref20  ref20 0 V = min(0.6, v(vrect) / 2)
Rref20  ref20 vref20 10k
Xbias20 vrect pb20 nb20 bok20 0 nartic_bias
Xldo20  vrect vref20 pb20 nb20 bok20 vdd20 0 nartic_ldo
Xpor20  vrect vdd20 vref20 pb20 nb20 rstn20 0 nartic_por
Crst20  rstn20 0 20f
Rload20 vdd20 0 60k

* -----------------------------------------------------------------------------
* VDD12 thresholds: rail held, VDD12 from a slow source
* -----------------------------------------------------------------------------
VRAIL   rail 0 pwl(0 0 1u 0 3u {vrect})
VSUP    sup 0 pwl(0 0 20u 0 30u 0.95 250u 1.3 290u 1.3 690u 0.95)
Rsup    sup vddx 1k
Brefx   refx 0 V = min(0.6, v(rail) / 2)
Rrefx   refx vrefx 10k
Xbiasx  rail pbx nbx bokx 0 nartic_bias
Xporx   rail vddx vrefx pbx nbx rstnx 0 nartic_por
Crstx   rstnx 0 20f

.save v(vrect) v(vdd0) v(vdd20) v(rstn0) v(rstn20) v(vddx) v(rstnx)

.control
set num_threads=1
tran 0.1u 690u 0 0.5u

* RSTN edges at half the regulated rail
meas tran trise0 when v(rstn0)=0.6 rise=1
meas tran tfall0 when v(rstn0)=0.6 fall=1
meas tran trise20 when v(rstn20)=0.6 rise=1
meas tran tfall20 when v(rstn20)=0.6 fall=1

meas tran rise0 find v(vrect) at=trise0
meas tran fall0 find v(vrect) at=tfall0
meas tran rise20 find v(vrect) at=trise20
meas tran fall20 find v(vrect) at=tfall20
meas tran vdd_rise0 find v(vdd0) at=trise0
meas tran vdd_fall0 find v(vdd0) at=tfall0
meas tran vdd_rise20 find v(vdd20) at=trise20
meas tran vdd_fall20 find v(vdd20) at=tfall20

* VDD12 comparator alone, RSTN against its own rail
meas tran trisex when v(rstnx)=0.5 rise=1 from=25u
meas tran tfallx when v(rstnx)=0.5 fall=1 from=25u
meas tran vdd12_rise_v find v(vddx) at=trisex
meas tran vdd12_fall_v find v(vddx) at=tfallx

* one release and one trip each, nothing in between
let nr0 = 0
let nr20 = 0
let k = 1
let r0 = v(rstn0)
let r20 = v(rstn20)
let n = length(r0)
dowhile k < n
  if r0[k] > 0.6 and r0[k-1] <= 0.6
    let nr0 = nr0 + 1
  end
  if r20[k] > 0.6 and r20[k-1] <= 0.6
    let nr20 = nr20 + 1
  end
  let k = k + 1
end

let rise_v = max(rise0, rise20)
let fall_v = min(fall0, fall20)
let vdd12_at_rise_v = min(vdd_rise0, vdd_rise20)
let vdd12_at_fall_v = min(vdd_fall0, vdd_fall20)
let releases = max(nr0, nr20)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "vdd12_at_rise_v = $&vdd12_at_rise_v"
echo "vdd12_at_fall_v = $&vdd12_at_fall_v"
echo "releases = $&releases"
.endc

.end
