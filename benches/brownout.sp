* =============================================================================
* brownout.sp               VDD12 and reset through a dip of the rectified rail
* =============================================================================

.param vrect=2.0 tdip=30u tfall=1u tlow=5u trise=0.3u

* -----------------------------------------------------------------------------
* Rectified rail
* -----------------------------------------------------------------------------
* The rail settles at vrect, dips to 0.8 V for tlow and returns. The storage
* capacitor and a 100 ohm source stand for the rectifier.
VSRC  vs 0 pwl(0 0 1u 0 3u {vrect} {tdip} {vrect} {tdip+tfall} 0.8 {tdip+tfall+tlow} 0.8 {tdip+tfall+tlow+trise} {vrect})
RSRC  vs vrect 100
CS    vrect 0 1n

* -----------------------------------------------------------------------------
* Unloaded regulator
* -----------------------------------------------------------------------------
Bref0  ref0 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref0  ref0 vref0 10k
Xbias0 vrect pb0 nb0 bok0 0 nartic_bias
Xldo0  vrect vref0 pb0 nb0 bok0 vdd0 0 nartic_ldo
Xpor0  vrect vdd0 vref0 pb0 nb0 rstn0 0 nartic_por
Crst0  rstn0 0 20f
Cout0  vdd0 0 20f

* -----------------------------------------------------------------------------
* Regulator at 20 uA
* -----------------------------------------------------------------------------
Bref20  ref20 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref20  ref20 vref20 10k
Xbias20 vrect pb20 nb20 bok20 0 nartic_bias
Xldo20  vrect vref20 pb20 nb20 bok20 vdd20 0 nartic_ldo
Xpor20  vrect vdd20 vref20 pb20 nb20 rstn20 0 nartic_por
Crst20  rstn20 0 20f
Rload20 vdd20 0 60k

.save v(vrect) v(vdd0) v(vdd20) v(rstn0) v(rstn20)

* With the rail behind 100 ohm the time step stalled on a few bias start-up
* edges at the default charge tolerance (5 of 30 start timings), so it is
* tightened here. The bench keeps the project's reltol of 1e-4, since at 2e-4
* it stalled there again at tt with the regulator's nulling resistor.
.option chgtol=1e-15

.control
set num_threads=1
tran 20n 70u 0 100n

* settled state before the dip
meas tran vset0 find v(vdd0) at=28u
meas tran vset20 find v(vdd20) at=28u
meas tran rset0 find v(rstn0) at=28u
meas tran rset20 find v(rstn20) at=28u

* peak and lowest rail from the start of the dip
meas tran pk0 max v(vdd0) from=30u to=70u
meas tran pk20 max v(vdd20) from=30u to=70u
meas tran lo0 min v(vdd0) from=30u to=70u
meas tran lo20 min v(vdd20) from=30u to=70u

* reset: low at some point after the dip starts, high again at the end
meas tran rmin0 min v(rstn0) from=30u to=70u
meas tran rmin20 min v(rstn20) from=30u to=70u
meas tran rend0 find v(rstn0) at=70u
meas tran rend20 find v(rstn20) at=70u
meas tran vend0 find v(vdd0) at=70u
meas tran vend20 find v(vdd20) at=70u

let rstn_fell_0ua = 0
let rstn_fell_20ua = 0
let rstn_rose_0ua = 0
let rstn_rose_20ua = 0
if rmin0 < 0.3
  let rstn_fell_0ua = 1
end
if rmin20 < 0.3
  let rstn_fell_20ua = 1
end
if rend0 > 0.5 * vend0
  let rstn_rose_0ua = 1
end
if rend20 > 0.5 * vend20
  let rstn_rose_20ua = 1
end
let vdd12_peak_v = max(pk0, pk20)
echo "vdd12_settled_v = $&vset0 / $&vset20"
echo "vdd12_peak_0ua_v = $&pk0"
echo "vdd12_peak_20ua_v = $&pk20"
echo "vdd12_low_0ua_v = $&lo0"
echo "vdd12_low_20ua_v = $&lo20"
echo "rstn_fell_0ua = $&rstn_fell_0ua"
echo "rstn_fell_20ua = $&rstn_fell_20ua"
echo "rstn_rose_0ua = $&rstn_rose_0ua"
echo "rstn_rose_20ua = $&rstn_rose_20ua"
echo "vdd12_peak_v = $&vdd12_peak_v"
.endc

.end
