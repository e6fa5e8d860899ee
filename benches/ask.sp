* ask: four 10% pauses at a rail set by the reader, settled and calibrated
* =============================================================================
* ask.sp                    ASK decoding at a servoed rectified rail
* =============================================================================
.include reader.sp
.include vref.sp
.include ../spice/nartic_rf.spice
.include ../spice/nartic_demod.spice
.include ../spice/nartic_logic.spice

.param vrect = 2.0
.param tfreeze = 22u

* -----------------------------------------------------------------------------
* Reader servo
* -----------------------------------------------------------------------------
* The reader's amplitude SRV (1 = the strongest field, 4.0 V) is a PI servo
* on the rail, free down to no field and capped at the strongest. It starts
* from a field near the answer and freezes at tfreeze, before the pauses.
.param srv0 = {vrect > 3 ? 1 : 0.023 * vrect}
* FRZ runs the servo once the precharge below has ended, so the integrator
* does not wind up on the rising rail, and ramps to 0 over the last
* microsecond before tfreeze.
* The integrator's current is continuous: a conductance of 10 uS pulls INT
* back inside 0 to 1 (anti-windup), so no switched current makes the solver
* chatter where the servo rests on its floor or cap.
VFRZ   FRZ 0 PWL(0 0 0.55u 0 0.6u 1 {tfreeze - 1u} 1 {tfreeze} 0)
VTGT   TGT 0 {vrect}
BERR   ERR 0 V = V(TGT) - V(VRECT)
CINT   INT 0 1p IC={srv0}
BINT   0 INT I = V(FRZ) * 7e-8 * V(ERR)
+             - 1e-5 * (max(V(INT) - 1, 0) - max(-V(INT), 0))
BSRV   SRV 0 V = min(1, max(0, V(INT) + V(FRZ) * 0.12 * V(ERR)))

* pauses from 24 us, 18.88 us apart, after calibration at every corner
VPAU   PAU 0 PWL(0 1
+ 24u 1 25u 0.9 33.44u 0.9 34.44u 1
+ 42.88u 1 43.88u 0.9 52.32u 0.9 53.32u 1
+ 61.76u 1 62.76u 0.9 71.2u 0.9 72.2u 1
+ 80.64u 1 81.64u 0.9 90.08u 0.9 91.08u 1)
BENV   ENV 0 V = V(SRV) * V(PAU)
XRDR   LA LB ENV reader vind=4.0

* -----------------------------------------------------------------------------
* Front end without its regulator
* -----------------------------------------------------------------------------
XRF     LA LB VRECT VREF06 TXD ILIM IBR 0 nartic_rf
XBIAS   VRECT PB NB BOK 0 nartic_bias
XPOR    VRECT VDD12 VREF06 PB NB RSTN 0 nartic_por
XCLKX   LA VDD12 CLK 0 nartic_clkx
XDEMOD  LA LB ILIM IBR VRECT VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP 0 nartic_demod
XLOGIC  CLK RSTN CMP DOUT CALDONE CAL TRIM0 TRIM1 TRIM2 TRIM3 VDD12 0 nartic_logic
XREF    VRECT VREF06 vref
XWPB    PB 0 cparasitic C=30f
XWNB    NB 0 cparasitic C=30f
XWREF   VREF06 0 cparasitic C=30f

* VDD12 from the bench, with the regulator's 100 pF and the 20 uA load. The
* regulator's current, its own 2 uA and the load, is drawn from VRECT by a mirror.
VDDS   VDDS 0 1.2
RDDS   VDDS VDD12 1k
CDD    VDD12 0 100p
RVDD   VDD12 0 60k
VLREF  LREF 0 0
ILREF  LREF LD 22u
XLD    LD LD 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLM    VRECT LD 0 0 sg13_hv_nmos w=4u l=2u ng=1

* loads
CRSTN  RSTN 0 20f
CCLK   CLK 0 20f
CDOUT  DOUT 0 20f
CCDN   CALDONE 0 20f
RTXD   TXD 0 1k

* started near settled: a bench current charges the storage capacitor to the
* target (the limiter's level at most) within the first 0.55 us and stops
* there, whatever the corner's capacitance, so every
* block powers up from zero with the rail, as from a fast onset, and no node
* starts out of step with it (an .ic on VRECT alone stopped the 3.3 V case
* at its first time step, design notes 4.6)
.param vstart = {min(vrect, 2.9)}
.param ipre   = {vstart * 0.996e-9 / 0.525e-6}
VPRE    PRE 0 PWL(0 0 0.05u 1 0.5u 1 0.55u 0)
BPRE    0 VRECT I = {ipre} * V(PRE) * min(1, max(0, ({vstart} - V(VRECT)) / 0.02))

* reltol=1e-3 halves the CPU time of 1e-4. With the default vntol and
* abstol, the isolated p-well's diodes (isolbox: rs and n=100 leakage terms
* carrying femtoamperes) stopped onset at slow and ask at tt and fast with a
* time step too small. 10 uV and 10 pA, far below any figure printed here,
* let them converge (design notes, 4.6). In a pause at 1.5 V the well's
* diodes still stopped the solver at tt or fast with the 2 ns step, with the
* default Newton iterations and with trapezoidal integration; 60 iterations
* and a 1 ns step pass (design notes 4.7).
.option reltol=1e-3 vntol=1e-5 abstol=1e-11 itl4=60

.control
set num_threads=1
save v(clk) v(dout) v(rstn) v(caldone) v(vdd12) v(vrect) v(srv) v(tgt) v(la) v(lb) v(vref06) v(ilim) v(ibr)
+ v(xrf.xrect.ap) v(xrf.xrect.cs) v(xrf.xrect.csd) v(xrf.xrect.csw) v(xrf.xrect.dd) v(xrf.xrect.exp) v(xrf.xrect.ga)
+ v(xrf.xrect.gb) v(xrf.xrect.gp) v(xrf.xrect.ka) v(xrf.xrect.kb) v(xrf.xrect.kp) v(xrf.xrect.ktb)
+ v(xrf.xrect.nm) v(xrf.xrect.o1) v(xrf.xrect.pbl) v(xrf.xrect.pd) v(xrf.xrect.pr) v(xrf.xrect.pwa)
+ v(xrf.xrect.pwb) v(xrf.xrect.rd4) v(xrf.xrect.rl1) v(xrf.xrect.rr) v(xrf.xrect.sg) v(xrf.xrect.sgf)
+ v(xrf.xrect.sgh) v(xrf.xrect.sh) v(xrf.xrect.sk) v(xrf.xrect.t) v(xrf.xrect.tap) v(xrf.xrect.tapd)
+ v(xrf.xrect.tb) v(xrf.xrect.td) v(xrf.xrect.vlg) v(xrf.xrect.vlift) v(xrf.xrect.vlim) v(xrf.xrect.vlr)
+ v(xrf.xrect.xs)
+ v(xdemod.a) v(xdemod.b)
tran 1n 95u 0 1n uic
meas tran vrect_reached avg v(vrect) from=20u to=22u
meas tran vrect_pause_min_v min v(vrect) from=24u to=95u
meas tran field avg v(srv) from=20u to=22u
meas tran target avg v(tgt) from=20u to=22u
let vind_reached_v = 4.0 * field
let rail_error_mv = 1000 * abs(vrect_reached - target)
echo "vrect_reached_v = $&vrect_reached"
echo "rail_error_mv = $&rail_error_mv"
echo "vind_reached_v = $&vind_reached_v"

linearize
set wr_singlescale
set wr_vecnames
wrdata ask.dat all
.endc
.end
