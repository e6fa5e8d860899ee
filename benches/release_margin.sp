* =============================================================================
* release_margin.sp         regulated rail against the reset release level
* =============================================================================

.param vrect=2.0

* -----------------------------------------------------------------------------
* Rectified rail and reference
* -----------------------------------------------------------------------------
VRECT vrect 0 pwl(0 0 1u 0 3u {vrect})
Bref  ref 0 V = min(0.6, v(vrect) / 2)
Rref  ref vref 10k
Cref  vref 0 1p

* The 1 pF stands for the reference's own decoupling. Without it one tt sample
* stopped on a timestep too small at vref when the reset came out of its floor.

* -----------------------------------------------------------------------------
* Bias and regulator at 20 uA
* -----------------------------------------------------------------------------
Xbias vrect pb nb bok 0 nartic_bias
Xldo  vrect vref pb nb bok vdd12 0 nartic_ldo
Rload vdd12 0 60k
Cout  vdd12 0 20f

* -----------------------------------------------------------------------------
* Reset on a slowly rising VDD12
* -----------------------------------------------------------------------------
* The reset shares the bias and the reference with the regulator, as on the
* chip, so both see the same mismatch sample. Its VDD12 input is a separate
* source that rises by about 1.2 mV/us through the release.
VSUP  sup 0 pwl(0 0 20u 0 30u 0.95 330u 1.3)
Rsup  sup vddx 1k
Xpor  vrect vddx vref pb nb rstn 0 nartic_por
Crst  rstn 0 20f

* A charge tolerance of 1e-15 C: without it sample 18 at tt stopped with a
* time step too small at vref at 3.9 us, before VDD12 rises.
.option chgtol=1e-15

.save v(vdd12) v(vddx) v(rstn)

.control
set num_threads=1
tran 0.1u 330u 0 0.5u

* lowest regulated rail once the loop has settled
meas tran vdd12_min_v min v(vdd12) from=150u to=330u

* release: RSTN through half its rail while VDD12 rises
meas tran trelease when v(rstn)=0.55 rise=1 from=30u
meas tran release_v find v(vddx) at=trelease

let release_margin_mv = (vdd12_min_v - release_v) * 1e3
echo "release_margin_mv = $&release_margin_mv"
.endc

.end
