* bridge_drop: bridge current into a held rail from a held antenna peak
* =============================================================================
* bridge_drop.sp            bridge current at a 3.2 V peak, drop at 1 mA
* =============================================================================
* Run with the kit header of a signoff run ahead of it, from a folder whose
* .spiceinit puts the worktree on the sourcepath.
.include build/cells/nartic_rect.spice
.include benches/vref.sp

.param vpeak = 3.2

* -----------------------------------------------------------------------------
* Antenna and rail
* -----------------------------------------------------------------------------
* A stiff differential sine, 2 ohm each side. VAMP sets its amplitude and is
* trimmed until the higher pin peaks at vpeak. RCM gives the floating source
* a DC path for the operating point.
VAMP   AMP 0 3.22
BDIF   LA0 LB0 V = v(AMP) * sin(2 * pi * 13.56e6 * time)
RSA    LA0 LA 2
RSB    LB0 LB 2
RCM    LB0 0 1G

XRECT  LA LB VR VREF06 ILIM VR 0 nartic_rect
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

VRAIL  VR 0 2.9

.control
set num_threads=1
save i(vrail) v(ilim) v(la) v(lb) v(vr) v(vref06) v(xrect.cs) v(xrect.ga) v(xrect.gb) v(xrect.ka) v(xrect.kb) v(xrect.nm) v(xrect.o1) v(xrect.pd) v(xrect.pwa) v(xrect.pwb) v(xrect.sg) v(xrect.vbst) v(xrect.vdiv) v(xrect.vlg) v(xrect.vlift) v(xrect.vlr)
let period = 1/13.56e6
let vpeak = 3.2
let aset = 3.22
let tstop = 0

* -----------------------------------------------------------------------------
* Current at 2.9, 3.0 and 2.5 V from a 3.2 V peak
* -----------------------------------------------------------------------------
* Each rail gets four passes of 2.5 us, the first at 2.9 V 6 us so that the
* bootstrap and the lift reference settle. The amplitude is corrected by the
* peak error after every pass.
compose rails values 2.9 3.0 2.5
let iout = vector(3)
let pkout = vector(3)
let lift29 = 0
let j = 0
while j < 3
  let rail = rails[j]
  alter vrail dc = $&rail
  let pass = 0
  while pass < 4
    alter vamp dc = $&aset
    if tstop = 0
      let tstop = 6e-6
    else
      let tstop = tstop + 2.5e-6
    end
    let tmeas = tstop - 20 * period
    delete all
    stop when time > $&tstop
    if pass + j = 0
      tran 0.25n 60u 0 0.25n
    else
      resume
    end
    meas tran lapk max v(la) from=$&tmeas to=$&tstop
    meas tran iavg avg i(vrail) from=$&tmeas to=$&tstop
    if pass < 3
      let aset = aset + vpeak - lapk
    end
    let pass = pass + 1
  end
  let iout[j] = 1e6 * iavg
  let pkout[j] = lapk
  if j = 0
    let t29a = tmeas
    let t29b = tstop
    let lift = v(xrect.ga) - v(la)
    let lanear = lapk - 2m
    meas tran liftpk find lift when v(la)=$&lanear rise=1 from=$&tmeas to=$&tstop
    let lift29 = liftpk
  end
  let j = j + 1
end

* -----------------------------------------------------------------------------
* Drop at 1 mA into 2.0 V
* -----------------------------------------------------------------------------
* Secant search on the amplitude. The drop is the differential antenna peak
* above the rail, so it holds both the upper and the lower switch.
alter vrail dc = 2.0
let a0 = 2.4
let f0 = 0
let a1 = 2.7
let k = 0
while k < 6
  if k = 0
    let anow = a0
  else
    if k = 1
      let anow = a1
    else
      let anow = a1 - f1 * (a1 - a0) / (f1 - f0)
      let a0 = a1
      let f0 = f1
      let a1 = anow
    end
  end
  alter vamp dc = $&anow
  let tstop = tstop + 2.5e-6
  let tmeas = tstop - 20 * period
  delete all
  stop when time > $&tstop
  resume
  meas tran iavg avg i(vrail) from=$&tmeas to=$&tstop
  if k = 0
    let f0 = iavg - 1m
  else
    let f1 = iavg - 1m
  end
  let k = k + 1
end
let diff = v(la) - v(lb)
meas tran dpk max diff from=$&tmeas to=$&tstop
let drop = dpk - 2.0
let i1ma = 1e6 * iavg
let wfwd = v(xrect.pwa) - v(vr)
meas tran wellfwd max wfwd

* -----------------------------------------------------------------------------
* Stress on every MOS device of the core at 2.9 V
* -----------------------------------------------------------------------------
let stress = 0
let s = abs(v(la) - v(lb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(lb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(la))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ga) - v(la))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ga) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(la) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.gb) - v(lb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.gb) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(lb) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.pwa) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(la) - v(xrect.pwa))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ga) - v(xrect.pwa))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.pwb) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(lb) - v(xrect.pwb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.gb) - v(xrect.pwb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ka) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ga) - v(xrect.ka))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.kb) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.gb) - v(xrect.kb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ka) - v(lb))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(lb) - v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.ka) - v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.kb) - v(la))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(la) - v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.kb) - v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vbst))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlg) - v(xrect.vlr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlg) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlg) - v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlift) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.vlift))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.nm) - v(xrect.vdiv))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.cs) - v(xrect.vdiv))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.cs) - v(xrect.nm))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.o1) - v(vref06))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.cs) - v(vref06))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.cs) - v(xrect.o1))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.nm))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.nm) - v(xrect.o1))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.o1))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.o1) - v(xrect.pd))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.pd))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.pd) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.pd) - v(xrect.sg))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.sg) - v(vr))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.sg))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(xrect.sg) - v(xrect.vbst))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(la) - v(xrect.sg))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(lb) - v(xrect.sg))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(ilim) - v(xrect.sg))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end
let s = abs(v(ilim))
meas tran m max s from=$&t29a to=$&t29b
if m > stress
  let stress = m
end

let i25 = iout[2]
let i29 = iout[0]
let i30 = iout[1]
let pk29 = pkout[0]
echo "i_2v5_ua = $&i25"
echo "i_2v9_ua = $&i29"
echo "i_3v0_ua = $&i30"
echo "peak_2v9_v = $&pk29"
echo "lift_2v9_v = $&lift29"
echo "i_drop_ua = $&i1ma"
echo "drop_1ma_v = $&drop"
echo "well_fwd_v = $&wellfwd"
echo "stress_2v9_v = $&stress"
.endc
.end
