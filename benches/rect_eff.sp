* rect_eff: rectifier efficiency at vrect, 20 uA, searched on the field
* =============================================================================
* rect_eff.sp               rectifier efficiency, lift and device stress
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_tank.spice

.param vrect = 2.0
.param vtop  = 0.4

* field, scaled by ENV during the search
VENV   ENV 0 0.3
XRDR   LA LB ENV reader vind={vtop}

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
save i(vrail) i(vsa) i(vsb) i(vsma) i(vsmb) i(vst) v(ilim) v(la) v(lb) v(vr) v(vref06)
+ v(xrect.ap) v(xrect.cs) v(xrect.csd) v(xrect.csw) v(xrect.dd) v(xrect.exp) v(xrect.ga)
+ v(xrect.gb) v(xrect.gp) v(xrect.ka) v(xrect.kb) v(xrect.kp) v(xrect.ktb)
+ v(xrect.nm) v(xrect.o1) v(xrect.pbl) v(xrect.pd) v(xrect.pr) v(xrect.pwa)
+ v(xrect.pwb) v(xrect.rd4) v(xrect.rl1) v(xrect.rr) v(xrect.sg) v(xrect.sgf)
+ v(xrect.sgh) v(xrect.sh) v(xrect.sk) v(xrect.t) v(xrect.tap) v(xrect.tapd)
+ v(xrect.tb) v(xrect.td) v(xrect.vlg) v(xrect.vlift) v(xrect.vlim) v(xrect.vlr)
+ v(xrect.xs)
let period = 1/13.56e6
let vtop = 0.4
* the nine steps end here, so the transient ends with the last window
let tfinal = 6e-6 + 8 * (2e-6 + 20 * period) + 20 * period

* -----------------------------------------------------------------------------
* Search on the field
* -----------------------------------------------------------------------------
* One transient: the field is stepped through ENV and the run resumed, so the
* bootstrap and the lift reference settle once. Five bisection steps inside
* 0.04 to 0.4 V, then four Illinois steps, since the net rail current is flat
* below the field that reaches the rail and a secant from that side crawls.
* The first step, at 0.12 V, is near the answer at tt.
let elo = 0.1
let ehi = 1
let flo = 0
let fhi = 0
let klo = 0
let khi = 0
let side = 0
let tstop = 0
let k = 0
while k < 9
  let enow = (elo + ehi) / 2
  if klo + khi = 2
    if k > 4
      let enow = ehi - fhi * (ehi - elo) / (fhi - flo)
    end
  end
  if k = 0
    let enow = 0.3
  end
  alter venv dc = $&enow
  if k = 0
    let tstop = 6e-6
  else
    let tstop = tstop + 2e-6 + 20 * period
  end
  if k = 8
    let tstop = tstop + 20 * period
  end
  let tmeas = tstop - 20 * period
  if k = 8
    let tmeas = tstop - 40 * period
  end
  delete all
  stop when time > $&tstop
  if k = 0
    tran 0.25n $&tfinal 0 0.25n uic
  else
    resume
  end
  meas tran fnow avg i(vrail) from=$&tmeas to=$&tstop
  if fnow > 0
    let ehi = enow
    let fhi = fnow
    if side = 1
      if k > 4
        let flo = flo / 2
      end
    end
    let side = 1
    let khi = 1
  else
    let elo = enow
    let flo = fnow
    if side = -1
      if k > 4
        let fhi = fhi / 2
      end
    end
    let side = -1
    let klo = 1
  end
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Efficiency in the last window
* -----------------------------------------------------------------------------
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

* lift at the conduction peak of LA
let lift = v(xrect.ga) - v(la)
meas tran lapk max v(la) from=$&tmeas to=$&tstop
let lanear = lapk - 2m
meas tran lift_pk find lift when v(la)=$&lanear rise=1 from=$&tmeas to=$&tstop


let pout = vrail * (20e-6 + inet_final)
let pin_w = pcore_w + ptank_w
let eff = 100 * pout / pin_w
let vind = vtop * enow
let pin_uw = 1e6 * pin_w
let ptank_uw = 1e6 * ptank_w
let inet_ua = 1e6 * inet_final
echo "efficiency_pct = $&eff"
echo "vind_v = $&vind"
echo "inet_ua = $&inet_ua"
echo "pin_uw = $&pin_uw"
echo "ptank_uw = $&ptank_uw"
echo "lift_v = $&lift_pk"
* -----------------------------------------------------------------------------
* Record for the stress script, from the start of the last window
* -----------------------------------------------------------------------------
* Only the nodes of the core and the window's start are written: the resumed
* runs clear the save list, so the plot holds every node of the bench, and the
* whole plot at 0.25 ns came to 2.9 GB.
let window_start = time * 0 + tmeas
linearize window_start v(ilim) v(la) v(lb) v(vr) v(vref06)
+ v(xrect.ap) v(xrect.cs) v(xrect.csd) v(xrect.csw) v(xrect.dd) v(xrect.exp) v(xrect.ga)
+ v(xrect.gb) v(xrect.gp) v(xrect.ka) v(xrect.kb) v(xrect.kp) v(xrect.ktb)
+ v(xrect.nm) v(xrect.o1) v(xrect.pbl) v(xrect.pd) v(xrect.pr) v(xrect.pwa)
+ v(xrect.pwb) v(xrect.rd4) v(xrect.rl1) v(xrect.rr) v(xrect.sg) v(xrect.sgf)
+ v(xrect.sgh) v(xrect.sh) v(xrect.sk) v(xrect.t) v(xrect.tap) v(xrect.tapd)
+ v(xrect.tb) v(xrect.td) v(xrect.vlg) v(xrect.vlift) v(xrect.vlim) v(xrect.vlr)
+ v(xrect.xs)
set wr_singlescale
set wr_vecnames
wrdata rect_eff.dat all
.endc
.end
