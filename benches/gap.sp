* gap: VDD12 at the reset release after a gap in the field
* =============================================================================
* gap.sp                    VDD12 at the reset release after a field gap
* =============================================================================

.include vref.sp

.param vrect=2.0 load_ua=0 return_us=3

* -----------------------------------------------------------------------------
* Rectified rail
* -----------------------------------------------------------------------------
* The field stops at 40 us. The storage capacitor then drains from 2.6 V to
* 1.02 V at the chip's own 7 uA plus the load, as the rectifier leaves it,
* and the field returns it to 2.6 V within return_us. A return within a few
* microseconds is too slow for the rail rise hold, so the regulator comes
* back out of dropout by its loop alone.
.param ichip=7u
.param tgap=40u
.param tdrain={1.58n / (ichip + load_ua * 1u)}
.param tback={tgap + tdrain}
.param tend={tback + return_us * 1u + 35u}
VSRC  vs 0 pwl(0 0 1u 0 3u 2.6 {tgap} 2.6 {tback} 1.02 {tback + return_us * 1u} 2.6)
RSRC  vs vrect 100
CS    vrect 0 1n

* -----------------------------------------------------------------------------
* Regulator, reset and their load
* -----------------------------------------------------------------------------
XREF   vrect vref06 vref
XBIAS  vrect pb nb bok 0 nartic_bias
XLDO   vrect vref06 pb nb bok vdd12 0 nartic_ldo
XPOR   vrect vdd12 vref06 pb nb rstn 0 nartic_por
ILOAD  vdd12 0 dc {load_ua * 1u}

* one logic inverter on RSTN
XMP    rstb rstn vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN    rstb rstn 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire loads as in nartic_ctl
XWPB   pb 0 cparasitic C=30f
XWNB   nb 0 cparasitic C=30f
XWVDD  vdd12 0 cparasitic C=100f
XWREF  vref06 0 cparasitic C=30f

.save v(vrect) v(vdd12) v(rstn)
.option chgtol=1e-15
.tran 20n {tend} 0 100n

.control
set num_threads=1
run

* Reset must fall in the gap and rise after it, or there is no release to
* judge, and the run is void.
meas tran tfell when v(rstn)=0.6 fall=1 from=41u
meas tran trelease when v(rstn)=0.6 rise=last
meas tran treturn when v(vrect)=1.1 rise=last
meas tran vrelease find v(vdd12) at=trelease
meas tran vpeak max v(vdd12) from=41u
if trelease < tfell
  echo "Error: reset was not released after the gap"
end
let fell_us = tfell * 1e6
let release_after_us = (trelease - treturn) * 1e6
echo "reset_fell_us = $&fell_us"
echo "vdd12_release_v = $&vrelease"
echo "vdd12_peak_v = $&vpeak"
echo "release_after_us = $&release_after_us"
.endc

.end
