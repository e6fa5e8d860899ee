* knee_crest: limiter knee on a stiff carrier against the DC knee
* =============================================================================
* knee_crest.sp             shunt current and detector level at a carrier crest
* =============================================================================
* Run with the kit header of a signoff run ahead of it, from a folder whose
* .spiceinit puts the worktree on the sourcepath.
.include build/cells/nartic_rect.spice
.include benches/vref.sp

.param crest = 2.9

* -----------------------------------------------------------------------------
* Antenna as two half-sines, rail at the crest
* -----------------------------------------------------------------------------
* Each pin rises to the crest in its own half-cycle and sits at 0 in the
* other, as knee.sp holds LA and LB at one crest. The sources are stiff, so
* the shunt's current shows the knee and does not pull the crest down.
BLA    LA 0 V = {crest} * max(sin(2 * pi * 13.56e6 * time), 0)
BLB    LB0 0 V = {crest} * max(-sin(2 * pi * 13.56e6 * time), 0)
VLB    LB LB0 0
VR     VR 0 {crest}
XREF   VR VREF06 vref
XDUT   LA LB VR VREF06 VR VR 0 nartic_rect

.option vntol=1e-5 abstol=1e-11

.control
set num_threads=1
save i(vlb) v(xdut.ap)

* -----------------------------------------------------------------------------
* Crest steps
* -----------------------------------------------------------------------------
* Each crest starts from zero and runs 6 us, enough for the detector, the
* clamp and the ratchet to settle; the last microsecond is read.
foreach level 2.86 2.90 2.94 2.98
  alterparam crest = $level
  reset
  tran 2n 6u 0 1n
  meas tran ap_v avg v(xdut.ap) from=5u to=6u
  meas tran shunt_a max i(vlb) from=5u to=6u
  let drop_v = $level - ap_v
  echo "crest $level V: detector $&ap_v V, drop $&drop_v V, shunt peak $&shunt_a A"
end
.endc

.end
