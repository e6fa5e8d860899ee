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

* The field is the one that holds 2.0 V at full load at typical (rect_eff),
* so the antenna peaks just above the rail as in normal operation.
VENV   ENV 0 PWL(0 0 0.1u 0 0.15u 1)
XRDR   LA LB ENV reader vind={vind}

* The field half sits on its own rail, so that nothing it rectifies reaches
* the control half. Every rail rises from zero with VRAIL, because with the
* field halves powered at time zero the operating point failed on the
* isolated wells' diodes whenever the control half's matrix changed.
XRF    LA LB VRF VREF06 0 ILIM IBR 0 nartic_rf
VRF    VRF 0 PWL(0 0 0.1u {vrect})

* control half on the measured rail, VDD12 unloaded, its antenna pins sensed
VSLA   LA LAC 0
VSLB   LB LBC 0
XCTL   LAC LBC VR VREF06 ILIM IBR VDD12 RSTN CLK DOUT CALDONE 0 nartic_ctl
VRAIL  VR 0 PWL(0 0 0.1u {vrect})
XREF   VR VREF06 vref
CRSTN  RSTN 0 20f
CCLK   CLK 0 20f
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f

* a second field half with no field, for its own bias branches
XRF0   LC LD VR0 VREF06 0 ILIM0 VR0 0 nartic_rf
VR0    VR0 0 PWL(0 0 0.1u {vrect})
RLC    LC 0 100meg
RLD    LD 0 100meg
XIL0   ILIM0 ILIM0 VR0 VR0 sg13_hv_pmos w=2u l=2u ng=1

.option reltol=1e-3

.control
set num_threads=1
save i(vrail) i(vr0) i(vsla) i(vslb) v(caldone) v(rstn) v(vdd12) v(clk) v(la)
tran 2n 32u 0 2n

* The window opens about 7 us after CALDONE, once the regulator has
* recharged VDD12 from the load step that the end of calibration makes.
meas tran rstn_up when v(rstn)=0.6 rise=1
meas tran vdd12_end avg v(vdd12) from=28u to=32u
meas tran ictl avg i(vrail) from=28u to=32u
meas tran irf avg i(vr0) from=28u to=32u
let isum = i(vsla) + i(vslb)
meas tran iant avg isum from=28u to=32u
meas tran tcal when v(caldone)=0.6 rise=1
let iq_ua = -1e6 * (ictl + irf)
let ictl_ua = -1e6 * ictl
let irf_ua = -1e6 * irf
let iant_ua = 1e6 * iant
echo "iq_ua = $&iq_ua"
echo "ictl_ua = $&ictl_ua"
echo "irf_ua = $&irf_ua"
echo "iant_ua = $&iant_ua"

* calibration must have ended, or the run is void
let caldone_us = 1e6 * tcal
echo "caldone_us = $&caldone_us"
.endc
.end
