* rect_eff: rectifier efficiency at vrect, 20 uA, searched on vind
* =============================================================================
* rect_eff.sp               rectifier efficiency and device stress
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_tank.spice

.param vrect = 2.0
.param vind  = 0.1

* field
VENV   ENV 0 1
XRDR   LA LB ENV reader vind={vind}

* antenna half, pins through sense sources
VST    LA LAT 0
XTANK  LAT LB nartic_tank
VSA    LA LAR 0
VSB    LB LBR 0
XRECT  LAR LBR VR VREF06 ILIM VR 0 nartic_rect
VSMA   LA LAM 0
VSMB   LB LBM 0
XMOD   LAM LBM TXD 0 nartic_mod
VTXD   TXD 0 0

* rail held at vrect, 20 uA load
VRAIL  VR 0 {vrect}
ILOAD  VR 0 20u
XREF   VR VREF06 vref

* next stage of ILIM: the demodulator's mirror input
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

.control
set num_threads=1
save v(la) v(lb) v(vr) i(vrail) i(vsa) i(vsb) i(vsma) i(vsmb) i(vst) v(xrect.ga) v(xrect.gb) v(xrect.sg) v(xrect.vbst)
let period = 1/13.56e6
let tstop = 10e-6
let tmeas = tstop - 40*period

* Illinois search on vind for a net rail current of zero, inside 0.05 to 0.3 V
let vlo = 0.05
let vhi = 0.3
let flo = 0
let fhi = 0
let side = 0
let k = 0
while k < 8
  if k = 0
    let vnow = vlo
  else
    if k = 1
      let vnow = vhi
    else
      let vnow = vhi - fhi * (vhi - vlo) / (fhi - flo)
    end
  end
  alterparam vind = $&vnow
  reset
  tran 0.25n $&tstop 0 0.25n
  meas tran inet avg i(vrail) from=$&tmeas to=$&tstop
  let fnow = inet
  if k = 0
    let flo = fnow
  end
  if k = 1
    let fhi = fnow
  end
  if k > 1
    if fnow > 0
      let vhi = vnow
      let fhi = fnow
      if side = 1
        let flo = flo / 2
      end
      let side = 1
    else
      let vlo = vnow
      let flo = fnow
      if side = -1
        let fhi = fhi / 2
      end
      let side = -1
    end
  end
  let k = k + 1
end

* Power at the pins: core and modulator from their own pin currents, and the
* tuning capacitor from the series resistance of the kit's cap_cmim model
* (55 mohm each, eight in parallel). Its v*i average is left out, because the
* reactive power there is a hundred times the real power and the time step
* alone moves that average by microwatts.
let pcore = v(la)*i(vsa) + v(lb)*i(vsb) + v(la)*i(vsma) + v(lb)*i(vsmb)
meas tran pcore_w avg pcore from=$&tmeas to=$&tstop
let itank2 = i(vst) * i(vst)
meas tran itank2_avg avg itank2 from=$&tmeas to=$&tstop
let ptank_w = 0.055 / 8 * itank2_avg
meas tran inet_final avg i(vrail) from=$&tmeas to=$&tstop
meas tran vrail avg v(vr) from=$&tmeas to=$&tstop

* stress on the core's devices
let s1 = abs(v(la) - v(lb))
let s2 = abs(v(xrect.ga) - v(vr))
let s3 = abs(v(xrect.ga) - v(la))
let s4 = abs(v(xrect.gb) - v(lb))
let s5 = abs(v(xrect.gb) - v(vr))
let s6 = abs(v(la) - v(vr))
let s7 = abs(v(lb) - v(vr))
let s8 = abs(v(xrect.ga) - v(xrect.vbst))
let s9 = abs(v(xrect.gb) - v(xrect.vbst))
let s10 = abs(v(la))
let s11 = abs(v(lb))
meas tran m1 max s1
meas tran m2 max s2
meas tran m3 max s3
meas tran m4 max s4
meas tran m5 max s5
meas tran m6 max s6
meas tran m7 max s7
meas tran m8 max s8
meas tran m9 max s9
meas tran m10 max s10
meas tran m11 max s11
let stress = max(vecmax(m1), vecmax(m2))
let stress = max(stress, max(m3, m4))
let stress = max(stress, max(m5, m6))
let stress = max(stress, max(m7, m8))
let stress = max(stress, max(m9, m10))
let stress = max(stress, m11)

let pout = vrail * (20e-6 + inet_final)
let pin_w = pcore_w + ptank_w
let eff = 100 * pout / pin_w
echo "efficiency_pct = $&eff"
echo "vind_v = $&vnow"
let pin_uw = 1e6 * pin_w
let ptank_uw = 1e6 * ptank_w
echo "pin_uw = $&pin_uw"
echo "ptank_uw = $&ptank_uw"
echo "stress_v = $&stress"
.endc
.end
