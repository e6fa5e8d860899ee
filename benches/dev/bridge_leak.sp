* bridge_leak: reverse leakage of the bridge from a held rail with no field
* =============================================================================
* bridge_leak.sp            reverse leakage from VRECT, no field
* =============================================================================
* Run with the kit header of a signoff run ahead of it, from a folder whose
* .spiceinit puts the worktree on the sourcepath. The leakage row is read at
* the fast corner and 3.3 V, the bridge's own bias at 2.0 V.
.include build/cells/nartic_rect.spice
.include build/cells/nartic_mod.spice
.include benches/reader.sp
.include benches/vref.sp
.include spice/nartic_tank.spice

.param vrail = 3.3

* no field: the tag coil closes LA to LB
VENV   ENV 0 0
XRDR   LA LB ENV reader vind=0.4
XTANK  LA LB nartic_tank
XRECT  LA LB VR VREF06 ILIM IBR 0 nartic_rect
XMOD   LA LB TXD 0 nartic_mod
VTXD   TXD 0 0

* rail held, replicas on their own source so that their share is seen
VRAIL  VR 0 {vrail}
VIBR   IBR 0 {vrail}
XREF   VR VREF06 vref
XILIM  ILIM ILIM VR VR sg13_hv_pmos w=2u l=2u ng=1

.control
set num_threads=1
save v(la) v(lb) v(xrect.ga) v(xrect.gb) i(vrail) i(vibr) @n.xrect.xmn3.nsg13_hv_nmos[ids] @n.xrect.xmn4.nsg13_hv_nmos[ids] @n.xrect.xmd1.nsg13_hv_nmos[ids] @n.xrect.xmdr.nsg13_hv_nmos[ids] @n.xrect.xmds.nsg13_hv_nmos[ids]
tran 1n 5u 0 1n

* PSP reports ids from the terminal acting as drain, here VRECT. The rail
* current also holds every bias branch of the core and the limiter, which is
* above its knee at 3.3 V.
let iup = abs(@n.xrect.xmn3.nsg13_hv_nmos[ids]) + abs(@n.xrect.xmn4.nsg13_hv_nmos[ids])
meas tran iup_avg avg iup from=3u to=5u
meas tran ibr_avg avg i(vibr) from=3u to=5u
meas tran irail_avg avg i(vrail) from=3u to=5u
* bias of the bridge: the three diode branches of its references
let ibias = abs(@n.xrect.xmd1.nsg13_hv_nmos[ids]) + abs(@n.xrect.xmdr.nsg13_hv_nmos[ids]) + abs(@n.xrect.xmds.nsg13_hv_nmos[ids])
meas tran ibias_avg avg ibias from=3u to=5u
let gs = v(xrect.ga) - v(la)
meas tran gs_avg avg gs from=3u to=5u
meas tran la_avg avg v(la) from=3u to=5u
let leak_ua = 1e6 * (iup_avg - ibr_avg)
let rail_ua = -1e6 * irail_avg
let bias_ua = 1e6 * ibias_avg
echo "leak_ua = $&leak_ua"
echo "rail_ua = $&rail_ua"
echo "bridge_bias_ua = $&bias_ua"
echo "gate_source_v = $&gs_avg"
echo "pin_v = $&la_avg"
.endc
.end
