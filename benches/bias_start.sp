* =============================================================================
* bias_start.sp             bias start-up from three rail ramps
* =============================================================================

.param vrect=2.0 tramp=0.3u

* -----------------------------------------------------------------------------
* Rail and bias
* -----------------------------------------------------------------------------
VRECT vrect 0 pwl(0 0 1u 0 {1u+tramp} {vrect})
Xdut  vrect pb nb bok 0 nartic_bias
Cbok  bok 0 20f

* one unit mirror of each kind as the next stage
VPB   ipb 0 0
XPB   ipb pb vrect vrect sg13_hv_pmos w=2u l=4u ng=1 m=1
VNB   vrect inb 0
XNB   inb nb 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

.save i(vpb) i(vnb) @n.xdut.xm5.nsg13_hv_pmos[ids] @n.xdut.xm6.nsg13_hv_pmos[ids]

.control
set num_threads=1
set start_worst = 0
set startup_worst = 0

foreach tr 0.3e-6 2e-6 1e-3
  let hmax = 10e-9
  if $tr > 10e-6
    let hmax = 1e-6
  end
  let tend = 1e-6 + $tr
  let tstop = tend + 20e-6
  alterparam tramp = $tr
  reset
  tran 10n $&tstop 0 $&hmax

  * settled currents at the end of the run
  meas tran ipb_end find i(vpb) at=$&tstop
  meas tran inb_end find i(vnb) at=$&tstop
  meas tran ikick find @n.xdut.xm5.nsg13_hv_pmos[ids] at=$&tstop
  meas tran ipull find @n.xdut.xm6.nsg13_hv_pmos[ids] at=$&tstop

  * last sample after the ramp outside the 10% band
  let errp = abs(i(vpb) / ipb_end - 1)
  let errn = abs(i(vnb) / inb_end - 1)
  let i = length(time) - 1
  let tlast = tend
  dowhile i > 0
    if time[i] < tend
      break
    end
    if errp[i] > 0.1 or errn[i] > 0.1
      let tlast = time[i]
      break
    end
    let i = i - 1
  end

  let start = (tlast - tend) * 1e6
  let startup = (abs(ikick) + abs(ipull)) * 1e9
  echo "ramp $tr s: start $&start us, pb $&ipb_end A, nb $&inb_end A, start-up $&startup nA"
  let start_prev = $start_worst
  let startup_prev = $startup_worst
  if start > start_prev
    set start_worst = "$&start"
  end
  if startup > startup_prev
    set startup_worst = "$&startup"
  end
end

* unit mirror currents after the slow ramp
let pb_na = abs(ipb_end) * 1e9
let nb_na = abs(inb_end) * 1e9
echo "pb_na = $&pb_na"
echo "nb_na = $&nb_na"
echo "start_us = $start_worst"
echo "startup_na = $startup_worst"
.endc

.end
