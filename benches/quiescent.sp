* quiescent: current from a 2.0 V rail, calibrated and idle, load excluded
* =============================================================================
* quiescent.sp              quiescent current of both halves at vrect
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice
.include ../spice/nartic_ctl.spice

.param vrect = 2.0
.param vind  = 0.12

* The field is the one that holds 2.0 V at full load at typical (rect_eff).
* At 0.2 V against a held 2.0 V rail the bridge's drop lifts the antenna about
* 0.9 V above the rail, and the demodulator's PMOS junctions then conduct
* into the measured rail.
VENV   ENV 0 PWL(0 0 0.5u 0 0.55u 1)
XRDR   LA LB ENV reader vind={vind}

* the field half on its own rail, so that nothing it rectifies reaches the control half
XRF    LA LB VRF VREF06 0 ILIM IBR 0 nartic_rf
VRF    VRF 0 {vrect}

* control half on the measured rail, VDD12 unloaded
XCTL   LA LB VR VREF06 ILIM IBR VDD12 RSTN CLK DOUT CALDONE 0 nartic_ctl
VRAIL  VR 0 PWL(0 0 0.3u {vrect})
XREF   VR VREF06 vref
CRSTN  RSTN 0 20f
CCLK   CLK 0 20f
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f

* a second field half with no field, for its own bias branches
XRF0   LC LD VR0 VREF06 0 ILIM0 VR0 0 nartic_rf
VR0    VR0 0 {vrect}
RLC    LC 0 100meg
RLD    LD 0 100meg
XIL0   ILIM0 ILIM0 VR0 VR0 sg13_hv_pmos w=2u l=2u ng=1

* Whole-chip runs use reltol=1e-3. Over the first 25 us of frame at tt it
* moved VRECT by 0.3 mV and VDD12 by 0.05 mV against 1e-4, at half the CPU time.
.option reltol=1e-3

.control
set num_threads=1
save i(vrail) i(vr0) v(caldone) v(rstn) v(vdd12) v(clk)
tran 0.5n 60u 0 0.5n
meas tran ictl avg i(vrail) from=55u to=60u
meas tran irf avg i(vr0) from=55u to=60u
meas tran tcal when v(caldone)=0.6 rise=1
meas tran vdd12 avg v(vdd12) from=55u to=60u
let iq = -1e6 * (ictl + irf)
let ictl_ua = -1e6 * ictl
let irf_ua = -1e6 * irf
echo "iq_ua = $&iq"
echo "ictl_ua = $&ictl_ua"
echo "irf_ua = $&irf_ua"

* calibration must have ended, or the run is void
let caldone_us = 1e6 * tcal
echo "caldone_us = $&caldone_us"
.endc
.end
