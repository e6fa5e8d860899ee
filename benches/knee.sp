* knee: limiter knee of nartic_rect on a rising DC antenna level
* =============================================================================
* knee.sp                   limiter knee on a rising DC antenna level
* =============================================================================
.include vref.sp

* -----------------------------------------------------------------------------
* Antenna held at one crest, rail at the antenna's level
* -----------------------------------------------------------------------------
* LA is swept up with LB at 0, the state of the pins at a carrier crest. The
* knee is the level on LA at which the shunt MSH draws 1 mA, so it takes in
* the divider, the comparator pair, the mirrors and the held drive, and
* clamp_v is the level at the 23 mA crest current of the strongest field.
VLA    LA 0 2.0
VLB    LB 0 0
ERAIL  VR 0 LA 0 1
XREF   VR VREF06 vref
XDUT   LA LB VR VREF06 VR VR 0 nartic_rect

* The peak detector reads 0.22 V below a carrier crest and 0.07 V below a DC
* level, so on a stiff carrier at tt the shunt reaches 1 mA at a crest about
* 0.09 V above knee_v and 23 mA about 0.18 V above clamp_v (dev/knee_crest.sp).
* These figures carry the mismatch, and rail_clamp the carrier.

* The bootstrap gates, their keepers and the isolated p-wells float at DC,
* and the first point fails gmin and source stepping without a path to
* ground. 10 Tohm on every node carries 0.3 pA, far below the ratchet's
* 150 nA threshold, and gives the same knee within the 2 mV step.
.option vntol=1e-5 abstol=1e-11 rshunt=1e13

.control
set num_threads=1
save i(vlb) v(VR) v(xdut.exp)

* rising sweep from a released hold
dc vla 2.0 3.4 0.002

* The sweep must start with the hold released (window timer expired), since
* the held drive keeps whatever state the solver gives it inside the window.
let released = v(xdut.exp)[0] - v(VR)[0] / 2
if released > 0
  * levels at 1 mA and at the strongest field's crest current
  meas dc at_1ma when i(vlb)=1m rise=1
  meas dc at_23ma when i(vlb)=23m rise=1
  echo "knee_v = $&at_1ma"
  echo "clamp_v = $&at_23ma"
else
  echo "knee: hold not released at the first point, no knee printed"
end
.endc

.end
