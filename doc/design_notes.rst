=============================
NARTIC design notes
=============================

Each note records a design failure met while the first circuits were brought
up, its cause and the fix. Figures name the bench and corner that showed them.
All are schematic simulations unless a note names an extracted run.

1 Rectifier and limiter
=======================

1.1 Efficiency could not be read from the tank's own power
----------------------------------------------------------
The power into the antenna pins, taken as the average of V(LA,LB) times the
coil current, moved by 1 to 4 uW with the time step alone. The reactive power
at the pins is about a hundred times the real power at 20 uA, so a phase error
of a milliradian swamps the result. rect_eff therefore takes the real power
from the pin currents of the core and the modulator, and adds the series loss
of the tuning capacitor from its current and the series resistance of the
kit's cap_cmim model.

1.2 Bootstrap lift lost to the switch's gate
--------------------------------------------
With 0.5 pF bootstrap capacitors the gate of MN3 rose by only 0.1 V above the
antenna, because the charge was shared with the gate of the 40 um switch, and
the bridge behaved as a plain diode-connected one. The capacitors are now
1.94 pF, about ten times the gate, and the refresh diodes are 2 um wide.

1.3 Full bootstrap swing conducts backwards
-------------------------------------------
A capacitor charged to the full opposite-antenna swing, as in the paper's
Figure 3, lifts the gate by about 1.3 V at 2.0 V rectified. The upper switch
then stays on after the antenna falls below the rail, returns charge to the
tank and hard-switches the tuning capacitor. The lift is set instead by a
threshold reference (MD1 and the refresh diodes), about 0.2 to 0.3 V, which
an ideal-source sweep showed to be near the efficiency optimum (0.3 to 0.5 V
gave 72 to 75% at 20 to 25 uA, against 68% for no lift).

1.4 Shunt gate pumped by the antenna
------------------------------------
The first rect_eff run at tt gave 18% efficiency. The 1000 um shunt's overlap
capacitance pumped its gate to 0.5 V every cycle, because the only pull-down
was the diode MDG, which is off below its threshold. The shunt then drew
about 150 uW at 2.0 V. A weak hold-down (MBL, gate at VBST) keeps the gate
below 0.1 V, and efficiency rose to 64.4% (rect_eff, tt).

1.5 Limiter loop oscillated
---------------------------
An error amplifier with a compensation capacitor on its output acted as an
integrator, and with the storage capacitor as a second integrator the rail
went into a limit cycle of 200 to 250 mV (rect_clamp, tt). The amplifier now
has a resistive load on its output (RO1), so the loop is proportional, a
resistor tail gives it enough current at 3.2 V without any bias, and a
0.1 pF capacitor across the top of the divider adds a zero. The rail settles
at 3.24 V with 14 mV of ripple (rect_clamp, tt).

1.6 Efficiency search diverged at the fast corner
-------------------------------------------------
A secant search on vind left the useful range at the fast corner, where the
net rail current is almost flat at low fields. The search is now a bracketed
Illinois search inside 0.05 to 0.3 V.

1.7 Limiter relaxed under load
------------------------------
In the first whole-chip frame at tt (0.4 V field, 20 uA on VDD12) the limiter
was already active and fell into a relaxation cycle of 60 mV and 3 us: the
shunt turned fully on, the antenna collapsed, CLK stopped for a microsecond
each cycle and the demodulator read the collapses as pauses. The no-load
onset of rect_clamp had not shown it, because the rail then decays only by
leakage. The error amplifier's load RO1 was cut from 8.2 to 2.7 Mohm, which
lowers the loop gain, and the divider was moved to keep the level. A 25 uA
load at 0.4 V now leaves 10 mV of ripple at 3.23 V, and the 4.0 V onset
settles at 3.24 V with 1 mV.

1.8 Limiter oscillated inside the whole chip
--------------------------------------------
The first whole-chip frame at tt with the 2.7 Mohm RO1 still showed a growing
oscillation of the limiter at about 650 kHz, 15 mV on VRECT. The shunt's
modulation reached the demodulator through ILIM and the antenna, swung A - B
by 25 mV and pulled DOUT low 13 us after calibration, so frame counted one
extra and one missing edge. RO1 was cut again to 1.36 Mohm, and the divider
moved down by 2% to keep the level near 3.24 V.

1.9 Antenna far above the rail at high current
---------------------------------------------
Whenever the bridge carried milliamperes near 3.2 V, the upper switches needed
about 1 V of gate drive, because their source sat 3.2 V above the substrate
and the body effect lifted the threshold to about 1.1 V. The bootstrap lift
was held to 0.2 to 0.3 V by leakage in the off half-cycle, so the antenna rose
to 4.1 to 4.7 V during onsets and field steps (rect_clamp, tt), and at -40 C a
step from 0.4 to 4.0 V drove it to 5 V and stopped the simulator. The upper
switches MN3 and MN4 now sit in isolated p-wells (isolbox, ring at VRECT),
each well switched to the lower of its pin and VRECT, so their threshold no
longer carries the body effect. Together with the limiter of notes 1.16 and
1.17, no device of the core sees more than 3.15 V in rect_clamp, 3.05 V in
rect_step and 3.05 V at a 4.0 V onset over tt, slow and fast (signoff sim
runs of each bench).

1.10 Limiter tracked the pause
------------------------------
The first limiter regulated VRECT with a proportional loop, so within a
pause it lowered the shunt's gate as fast as the antenna fell and the pause
never reached the demodulator at 0.4 V (frame, tt, 8 faults). The limiter now
senses the antenna peak, drives the shunt gate mostly from a held current
and leaves it there when the antenna drops below its level. The fast clamp
only carries what the held current lacks, so a pause removes almost nothing
from the gate drive.

1.11 Integrating attack relaxed
-------------------------------
A first held-gate limiter pumped charge into the shunt gate whenever the
antenna was above the level. At 0.4 V a few millivolts of gate move the
antenna by tenths of a volt, so the gate overshot, the antenna collapsed to
0.8 V and the hold window was followed by a release and a new overshoot, a
relaxation of about 20 us. The fast part is now a proportional clamp in
current mode (MOL, MM5, MDG and RDG), and only a ratchet integrates.

1.12 Proportional clamp oscillated and sat above its level
---------------------------------------------------------
With a resistor on the amplifier's output the clamp oscillated near 1 MHz
at 0.4 V, and with less gain it needed 0.5 V of O1, and so 0.3 V of antenna
above the level, before MM5 conducted. A diode (MOL) on O1 turns the
amplifier's excess current into the clamp current directly, so the clamp is
off exactly at the level and its gain no longer depends on MM5's threshold.

1.13 Ratchet wound up and overshot
----------------------------------
A ratchet proportional to the clamp current either took 60 us to hand the
shunt over to the held current or, made faster, kept charging through the
loop's delay and left the antenna 0.2 V under the level. The ratchet has a
fast path for clamp current above 150 nA (MPX) and a slow proportional path
(MPR, limited by MPL) that settles without overshoot, and a leak of about
0.5 nA (MLK) lets the held current follow slow drifts.

1.14 Falling field starved the rail
-----------------------------------
After a step from 4.0 V to 0.4 V the held shunt kept the antenna at 0.5 V,
and the hold window, which grows for small errors, did not end before the
rail had fallen to 1.3 V (rect_step, tt). A second pair (MP6, MP7) compares
the antenna peak with 60% of the level and empties the hold capacitor within
about 2 us, which a 10% pause never reaches.

1.15 Shunt gate rode on the antenna
-----------------------------------
The 1000 um shunt's overlap capacitance swung its gate by 0.4 V at the
carrier while the gate node was driven by nanoamperes. CSG (1 pF) and RDG
(0.5 Mohm) give the gate a defined pole near 0.8 MHz and a drive of about
1 uA at 0.4 V, and keep the swing near 0.2 V.

1.16 Limiter starved at a strong onset
--------------------------------------
At 4.0 V the antenna reached the level while VRECT was still near 2 V, too
low for the resistor tail, and it ran on to 4.8 V (rect_step, tt). The
limiter now runs from VLIM, a second threshold-compensated peak of the
antenna on 3 pF, so it is powered as soon as the antenna is, and it no longer
loads the rail that it guards.

1.17 Kick pulled the gate down
------------------------------
The rail kick first reached the shunt gate through a single NMOS mirror,
which sinks current, so fast rises held the gate low and the antenna
overshot to 4.2 V (rect_clamp, tt). The kick now comes from VLIM's slope
above a 3 uA threshold and is turned round by a PMOS mirror into the gate.

1.18 Well floated between its switches
--------------------------------------
Each p-well is switched to its pin while the pin is below VRECT less a
threshold, and to VRECT once the boosted gate lifts. Between the two the well
floated and was pulled by the junction charge of the switch. CPA and CPB
(5.4 pF, five times the well) tie each well to its pin, so it follows the pin
where neither switch conducts.

1.19 Lift too small for the isolated switches
---------------------------------------------
The lift of 0.2 to 0.3 V from MD1 (note 1.3) was below the threshold of the
400 um switches. The lift now comes from VLIFT, a follower copy of a replica
(MDR, MDS) drawn at the switch's own density and length, 0.43 V at 2.0 V
(rect_eff, tt), and the gates are refreshed through switches to VLIFT, with
cascodes (MRCA, MRCB) that keep the refresh devices within 3.3 V while the
gate is lifted.

1.20 Boosted gate floated with no field
---------------------------------------
With no carrier the refresh switches are off and the boosted gates have no
path to their pins. MBA and MBB hold each gate at its pin, against about 9 nA
of leakage at fast.

1.21 Efficiency search took ten transients
------------------------------------------
rect_eff ran a fresh transient for each field of its search, and each had to
settle the bootstrap and the lift reference again. It now steps the field
through ENV in one transient with stop and resume, five bisection steps and
then four Illinois steps, which holds a run near 100 CPU-seconds.

1.22 Efficiency operating point failed at slow
----------------------------------------------
With the limiter's two peak detectors the operating point of rect_eff at
slow (-40 C) failed after gmin and source stepping. The search now starts
from zero with uic; the first step at 0.3 V lasts 6 us, which settles the
bootstrap and the lift reference before the first reading (74.5% at slow).
The resumed runs also cleared the save list, so the record held every node
of the bench at 0.25 ns and came to 2.9 GB, and two stress scripts reading
such records at once ran out of memory. The record now holds only the core's
nodes up to the end of the search.

1.23 Release hysteresis blinded the amplifier
---------------------------------------------
MHY, which keeps the deep release clearing once it has started, was as large
as MDD and took the whole deep tail off TAPD. That also pulled TAP, the
amplifier's input, down to about 0.4 V, so a field returning to a charged
rail found the amplifier blind until the antenna peak passed the level by
10%, and the antenna reached 3.36 to 3.41 V (rect_clamp, tt and fast). MHY is
now half of MDD: the release ends near 85% of the level, the amplifier sees
TAP before the antenna reaches the level, and the worst stress of rect_clamp
fell to 3.14 V at tt and fast and 3.22 V at slow. The step case of rect_clamp
also had to start from a settled limiter: .ic values on a capacitor's pins do
not reach the inner node of the kit's cap_cmim, so they are set on that node.

1.24 Held drive leaked away in a pause
--------------------------------------
With the window limiter in place, frame at tt decoded every pause start but
DOUT rose 1.2 to 1.6 us before each pause ended (8 faults, 4 missing and 4
extra edges; dip 52 mV; signoff sim frame, tt). The leak MLK, meant to let
the held current follow slow drifts, was biased from the window comparator,
which hardly moves for a 10% pause, so it kept discharging the hold
capacitor at about 1.4 mV/us; the drive fell by 4 mV (16.9% through kT/q),
the shunt let go, and the rail and the envelope recovered inside the pause.
A dev deck of nartic_rf alone with one pause at 0.4 V and 30 uA showed the
same, and with MLK off the drive held to 0.1 mV and the rail kept sagging
to the end of the pause. MLK's gate now comes from O1, the clamp amplifier's
output, so the leak runs only while the clamp drives and stops in a pause
(0.5 by 5 um). frame at tt then gave 0 faults, a dip of 76.5 mV and a drive
change of 3.4% (signoff sim frame, tt).

1.25 Window timer remembered earlier pauses
-------------------------------------------
At the strongest field (ask at 3.3 V, tt) the hold-window capacitor CT
charged by about 0.6 V in each pause and lost only a little between pauses,
because its discharge MT1 was only 1.3 times the window comparator's
reference branch, and the comparator steers only part of its tail for a 10%
drop. The window expired inside the second, third and fourth pauses, the
release cleared the held drive, and DOUT rose early (6 edge errors, drive
change 155%). MT1 is now 4 times the reference: a dev deck at 4.0 V with
three pauses kept T below 0.04 V, and rect_step still released after the
step from 4.0 to 0.4 V (rail minimum 2.602 V, tt).

1.26 Open: the drive still moves by 3 to 7% in a pause
------------------------------------------------------
After notes 1.24 and 1.25 the drive changes by 3.4% in frame at tt and by
6.8% in ask at 3.3 V (signoff sim, tt), against the project's 3%. Two
causes remain, seen in the nartic_rf dev deck at 4.0 V: the clamp
amplifier's own share of the drive (MM5) vanishes as the pause starts,
about 0.7 mV, and the deep comparator's branch DD rises from 0.33 to 0.40 V
as TAPD falls by 10%, so MDRL discharges the hold capacitor by about 3 mV
over the pause. A current sink on DD, a 1/40 copy of the kick threshold
reference (MDZ), removed that droop (hold to 0.1 mV) but also removed the
constant leak that had balanced the slow ratchet MPL, so the held drive
crept up between pauses and the rail at 0.4 V sank from 2.69 to 2.62 V over
three pauses. It was not kept. A smaller ratchet threshold, so that the
amplifier idles with less current, is the next step.

1.27 Knee over mismatch
----------------------
knee.sp sweeps LA upward in DC with LB at 0 and the rail tied to LA, from a
released hold, and reads the levels at which the shunt draws 1 mA and 23 mA.
With no DC path the bootstrap gates and the isolated p-wells failed gmin and
source stepping, so the bench puts 10 Tohm from every node to ground
(rshunt), which did not move the knee by more than the 2 mV step. Over 20
mismatch samples the 23 mA level reached at most 2.826 V at tt, 2.868 V at
slow and 2.826 V at fast, with a sigma near 21 mV (signoff sim knee, 60
runs). On a stiff carrier at tt the peak detector reads 0.22 V below the
crest against 0.07 V below a DC level, so on the carrier the shunt reaches
23 mA about 0.18 V above the DC figure (benches/dev/knee_crest.sp), about
3.05 V at the worst sample, still below 3.3 V.

1.28 Drawn core
---------------
layout/nartic_rect.tcl draws the core with the kit's Magic generators in six
rows, each with a channel of Metal3 tracks above it, and side B of the bridge
mirrors side A. The bootstrap capacitors are 3 x 3 arrays of 30 um units side
by side in one orientation. The upper switches sit in two isolated p-wells,
because PWA and PWB are separate nets switched in antiphase. The kit's
KLayout deck finds no error (signoff run signoff/nartic_rect.toml). LVS does
not pass: signoff reports the schematic's estimated wire loads as ideal
elements, and with those taken out of a copy of the netlist it refuses the
two isolbox instances as no device of the kit. With both kinds removed from
a copy, Magic and netgen match the other 97 devices and the 7 ports. Magic
cannot extract an isolbox either. Two places carry less metal than 23 mA
needs at an assumed 1 mA per um (the MN1 and MN2 source risers, 9.6 um, and
risers on Metal4 alone in the bridge channel), since the kit's current
density table was not read here.

1.29 Substrate upper switches tried and not kept
------------------------------------------------
Because signoff refuses the isolbox in LVS and Magic cannot extract it (note
1.28), the upper switches were tried in the substrate: ISA, ISB, the well
switches MSA1 to MSB2 and CPA and CPB removed, and the bodies of MN3, MN4,
MNRA and MNRB at VSS. At the top of a cycle the switch's source is VRECT and
its threshold is about 0.42 V higher than with no body effect (0.94 against
0.52 V for 10 uA in 400 um at tt). While LA is low its source is LA and the
same lift turns it on backwards: in a copy of the tt run 14.2 uA went into
the rail and 4.0 uA back out of it. A larger lift only adds to that leak
(VLIFT forced to 0.5 and 0.6 V gave 51.2% and 17.8% at tt), and a gate drive
switched near the peak was not tried, since moving about 0.5 pC of gate
charge every cycle costs more than the drop it saves at 20 uA. Three sizes
were tried, with these results.

=================== ============================================================
Upper switches      Result
=================== ============================================================
400 um (as before)  rect_eff 55.4, 62.6 and 46.4% at tt, slow and fast (signoff sim)
100 um              rect_eff 57.4, 63.8 and 49.0% (copies of the runs and signoff
                    sim); the width sweep at fast gave 43.4, 49.0, 48.9, 48.5 and
                    46.4% for 50 to 400 um; the step in rect_clamp drove the
                    antenna to 3.34 V at slow
200 um              whole run (.ci/run of 79303e0, schematic): rect_eff 57.2, 64.5
                    and 48.6%; limiter ripple 21.2, 17.8 and 31.1 mV against 20;
                    rail after the step down 2.23, 2.24 and 2.21 V against 2.5;
                    frame at tt 2 faults (one DOUT edge missing, one extra) and
                    at fast 8; ask at the strongest field reached a rail of only
                    2.31, 2.36 and 2.24 V and gave 6 edge errors at slow
=================== ============================================================

The larger drop of the substrate switches holds the rail in limiting near
2.3 V instead of 2.8 V, which costs the rows above, and function_typical
among them. The core therefore keeps its isolated p-wells, with LVS and
extraction of the drawn core left open as a fault of the sign-off tool, until
a switched gate drive is tried.

The substrate version was also drawn and extracted. It matched its schematic
(91 devices and 7 ports) in signoff run signoff/nartic_rect.toml with no DRC
error, the planted open bootstrap plate was caught by lvs, and an own Magic
extraction of the GDS, with parallel fingers merged into one multi-finger
device and the inner nets labelled, was accepted as its extraction. Magic
had first put each net's whole diffusion area on one device (185 um2 and
1.3 mm of drain on one merged instance), which gave 37.2% in rect_eff at tt.
Written as multi-finger devices with the kit's own junctions, the extracted
200 um core gave 54.9, 60.9 and 46.4% at tt, slow and fast against 57.2,
64.5 and 48.6% for its schematic (copies of the whole run's rect_eff runs
with the extracted core in place).

2 Regulator, bias and reset
===========================

2.1 LDO slewed slowly and overshot
----------------------------------
A plain nested Miller amplifier with 5.4 pF in each loop and a 100 nA tail
left 3.3 dB of gain margin at fast, took 65 us to start and overshot to 1.47 V.
The tail was halved and the inner capacitor cut to 1.35 pF (phase margin 87
deg, gain margin 8 dB or more, ldo_loop), with a dead-banded adaptive tail and
pass-gate pull-down for large signals.

2.2 Bias spread over the corners
--------------------------------
With an rhigh resistor the beta multiplier gave 50, 100 and 240 nA per unit at
slow, tt and fast, because rhigh and the PTAT term move the same way. An rppd
resistor gives 69, 96 and 137 nA (bias_start).

2.3 BOK rose during the start-up kick
-------------------------------------
At a 0.3 us ramp to 3.3 V the bias flag released the LDO while the start-up
circuit still forced four to seven times the settled current. The first flag
inverter is now skewed, which holds BOK until the current is within 2.6 times.

2.4 POR comparator dead at low rails
------------------------------------
Comparing at 0.6 V starved the PMOS pair's tail below about 1.3 V at slow, and
a comparator without current read as valid. The comparison moved to 0.3 V
against VREF06/2, and the output stage was inverted so that a comparator
without current holds reset.

2.5 Reset released above the regulated rail
-------------------------------------------
In one mismatch sample the VDD12 detector released reset above the LDO's
lowest output, because its small input pair and mirror spread the release
level from 1.12 to 1.19 V. Their area was quadrupled. release_margin now
gives at least 14 mV in 20 samples at every corner.

2.6 Regulator too slow to start, and brown-out overshoot
--------------------------------------------------------
VDD12 took 23 to 30 us after VRECT passed 1.5 V to reach 1.14 V, because the
loop crosses over at 7 to 10 kHz, and a nested Miller loop cannot cross at
100 kHz at no load (the pass device's weak-inversion pole sits at 50 to 65
kHz on 100 pF). Larger slew boosts, a pre-charge path, a smaller outer Miller
capacitor and a start path latched off after the first crossing were each
tried and rejected for overshoot (1.4 V at no load) or a second operating
point. The regulator now starts in a start mode: a comparator on a divider
tap runs the pass device as a 1:100 mirror whose current a slope servo sets,
with the amplifier's first stage held near its operating point, and hands
over to the loop at 1.18 V. The reference is halved and the divider
quartered so both pairs keep their tails down to a 1.1 V rail. ldo_reg at tt
gives a start of 3.9 us from BOK, a peak of 1.292 V and 2.96 uA of supply
current (signoff sim, tt).

After a brown-out to 0.8 V, VDD12 overshot to 1.40 V at tt, because BOK
stayed high and the saturated amplifier left the pass device on as the rail
returned. A rail rise hold now forces the start mode while the rail comes
back, and the start comparator compares against the release tap, so a dip
that leaves VDD12 between the two taps no longer restarts with the first
stage wound down (1.35 V at fast and -40 C before, 1.29 V after). brownout
gives 1.268 V at tt (signoff sim, tt).

2.7 Regulation offset from the degenerated pair
-----------------------------------------------
With 1 Mohm of degeneration in the first stage, the mirror's mismatch spread
VDD12 from 1.12 to 1.28 V over mismatch, and two of twenty samples released
reset above the regulated rail. The plain pair with a 4u/16u mirror keeps
VDD12 within 1.180 to 1.208 V; the first Miller capacitor grew to 5.1 pF to
hold the crossover and the second to 0.79 pF to damp the 20 uA ring.

2.8 Reset fell again after its first release
--------------------------------------------
When the rail came up within a microsecond (ask at 3.3 V, slow), RSTN rose
at 3 us, fell at 4.4 us and rose again at 7.3 us, so calibration ended at
21 us, after the first pause. The comparators' tails pull the divider
nodes RH and TD up as PB starts, and RH settles from 0.49 V to 0.30 V with a
time constant near 2 us, while TD settles faster, so the VDD12 comparator
released and then tripped again. The same double release showed at tt and
fast in benches/dev/por_start_dev.sp, which gives the bias and the reset the
rail of the ask bench. A 1.9 pF
capacitor on FL, charged by its long PMOS, now holds the release for 5 to
10 us after VDD12 arrives, and the same deck gave one clean release at 10.4,
7.3 and 5.5 us at slow, tt and fast, against a last release at 7.3, 5.4 and
3.2 us before.

2.9 Miller loop rang near 0.5 MHz
---------------------------------
ldo_loop read the loop at FB with its stimulus on the reference side, which
opens only the path through the input pair. The loop that C2 closes around
the second stage and the pass device stayed closed, and the bench gave 88 deg
at a 9 kHz crossover. Opened at the gate of XM6, which every loop of the
regulator passes, the loop crossed over at 0.21 to 0.59 MHz with 4.4 to 30.9
deg over the corners, both rails and 0, 1 and 20 uA (ldo_loop as it is now,
on the first netlist, signoff sim), and VDD12 rang at 0.5 MHz with a damping
ratio of 0.02 to 0.04 after a 1 to 20 uA step (benches/dev/ldo_step_dev.sp,
tt and fast). Above the pass device's pole, near 43 kHz at no load and 250
kHz at 20 uA on 100 pF, the second stage and the pass device act as two
integrators in that loop.

A 7 pF C3 alone gave 22 deg. A second stage at 100 nA with 5 to 7 pF gave 45
to 52 deg, but ldo_reg then took 39 us to start and peaked at 1.53 V at tt,
because a loop that slow cannot make X2 follow a rising rail against C3. C3
is now 5 pF behind RZ, 400 kohm of rhigh, whose zero near 80 kHz sits under
the pass device's pole, so the loop crosses over on one integrator. The start
path had to follow it:

* The start current of C3 left about 0.5 V across RZ, which X2 lost at the
  release, so with 20 uA at 1.5 V VDD12 fell to 1.05 V and the start took
  6.6 us at tt. MZN and MZP short RZ in start mode. MZB holds Z3 at VRECT
  with X2 until BOK, without which a start after a 0.3 us ramp to 3.3 V
  peaked at 1.315 V at slow.
* M49 sinks 16 instead of 4 times Q. At 4 the servo's droop held the start
  slope near 0.13 V/us against the current of C3.
* A rail still rising after the release (the 10 us ramp to 3.3 V) needs C3
  times its slope from the second stage, and the pass device overdrove VDD12
  to 1.33 V at fast. MF1 senses the slope on 0.6 pF, and MF2 feeds five times
  that current into X2.

ldo_loop now gives 59.0 to 83.8 deg at crossovers of 105 to 947 kHz, and
ldo_reg a start within 3.4 to 6.0 us of BOK and a peak of at most 1.274 V
(signoff sim, tt, slow and fast). After a 1 to 20 uA step VDD12 dips by 66
mV at tt and 85 mV at fast and returns without ringing (ldo_step_dev).

ldo_loop's nodesets no longer reached the regulating state with RZ and MF1 in
place: the operating point fell back to a short transient and left VDD12
decaying. The bench now takes its operating point from a 150 us power-up and
fails unless VDD12 lies in its band with START low. The new netlist also
moved two benches onto solver failures that had nothing to do with the
regulator's function. brownout stopped with a time step too small at the bias
start-up, at tt and then at fast, and runs at the project's reltol of 1e-4
again. quiescent lost its operating point on the isolated wells' diodes of
the two field halves, powered at time zero, and now ramps every rail from
zero. It then read 9.18 uA at tt against 6.92 uA before, because its window,
1.5 to 3.5 us after CALDONE, caught the regulator recharging VDD12 after the
load step there, where the first regulator had been in the falling half of
its ring. From 28 to 40 us the control half draws 5.54 to 5.63 uA with
either regulator (the bench run to 40 us by hand), so the window now runs
from 28 to 32 us, and quiescent gives 6.67 uA (signoff sim, tt).

2.10 Reset released above the band after a field gap
----------------------------------------------------
In a gap in the field the regulator is in dropout, its pass device fully
on, and VDD12 follows VRECT down. A field that returns the rail within 3 to
10 us is too slow for the rail rise hold, so the loop alone turns the pass
device back, and VDD12 overshoots to 1.27 to 1.38 V before it settles. The
reset compared VDD12 with a lower edge only and released 1.7 to 4.5 us after
the return, at 1.261 to 1.364 V, over 1.26 V in all 12 cases of gap (the
first reset, signoff sim at tt, slow and fast). brownout returns the rail in
0.3 us, which the rail rise hold catches, and judges VDD12's peak, not VDD12
at the release.

Four attempts were not kept:

* FL emptied while either comparator read low, so that the release timer
  restarted in the gap: it then ran out during the overshoot, at up to
  1.275 V (fast).
* The regulator's start mode forced by the reset's VOKB while VRECT was low:
  the start mode then began again on a rail already returning, and VDD12
  reached 1.72 to 1.97 V.
* On top of the first, a comparator at 1.24 V that drew current from VDD12:
  1.268 V at slow with 20 uA and a 10 us return. Drawing it through MF3
  instead gave figures that changed with the netlist's node order.
* An upper edge, with VOKB restarting FL at any time: at the first rise of
  the rail in ask at 1.5 V, slow, reset was then released at 21 us, after
  the first pause, and ask counted 2 edge errors. Restarting FL by the VDD12
  comparator alone failed, because at VRECT = 1.02 V the reference divider
  RH collapses and that comparator does not read.

The reset now has an upper edge. A third comparator, the VDD12 comparator
with its inputs exchanged, compares a new tap TU of the VDD12 divider, the
bottom 899.5 of its 3688 um, with RH, which puts the edge at 1.23 V. Until
reset is released, VDD12 above it empties FL (M38, M39) while the VDD12
comparator reads VDD12 valid (M54), so reset is released only once VDD12 has
stayed between 1.155 and 1.23 V for the 5 to 10 us of FL. Without M54 the
comparator emptied FL also while its pair was starved, since a starved
comparator reads over: at a first start on a 1.5 V rail at slow the tails
lift RH to about 0.45 V for 6 us (design notes 2.8), and reset was released
at 15.7 us against 10.1 us before (the bias and the reset alone on that
rail, run by hand), so in ask at 1.5 V, slow, calibration ended at 28.8 us,
after the first pause, with 2 edge errors (signoff sim). A latch on VDD12
(REL, M49 to M53) is set by the first release and powers up low (C6, C7);
once it is set, VOKB restarts FL while VRECT is low (M37, M48), and at a
first start the timer runs as before. The 1.10 V falling edge of the VDD12
comparator (M2) applies only after a release, so a dip below 1.155 V before
it also holds reset.

In the whole run of b35ba09 (.ci/run in a clean clone, empty HOME) gap gives
1.159 to 1.229 V at the release in all 12 cases, 9.4 to 32.6 us after the
return. VDD12 itself still peaks at 1.271 to 1.379 V after the return while
reset holds, above the 1.32 V of the plan, and stays listed
(gap_overshoot). por_trip gives a release at 1.149 to 1.159 V and a falling
edge at 1.093 to 1.097 V on VDD12. frame gives 0 faults at tt and slow,
ready at 23.6, 29.0 and 20.6 us, and at fast the 8 faults listed under
function; ask gives its listed figures, 0 edge errors at 1.5 V at every
corner and 2 and 8 at 3.3 V at slow and fast.

The new netlist moved two runs onto solver failures. release_margin stopped
in sample 18 at tt with a time step too small on its reference node at 3.9
us, before VDD12 rises, and runs with a charge tolerance of 1e-15 C, as
brownout does; all 60 samples then gave at least 27.9 mV (signoff sim, and
the whole run of b35ba09). frame at fast stalled at 4.10057 us: ngspice went
on taking time steps there without advancing, and the run did not finish
within the bench's 100 minutes; with M54 placed beside M39 in the schematic
it stopped instead with a time step too small (2.5e-21 s) on node EXP of the
rectifier at 4.1 us. At that instant the rectifier's window timer is idle (T
at 13 mV, TB at VRECT, EXP at 0 V) and LB is near the peak of a carrier
cycle. TB and EXP, the timer's two inverter outputs, had no wire load, and
each now has 2 fF (CWTB, CWE), like the rectifier's other wire loads.

Runs by hand on the run folder of frame at fast, each stopped once it had
passed 4.2 us or had stayed at 4.10057 us for minutes, show the stall to be
fickle. It came with 2 or 5 fF on EXP alone (the run cut to 30 us), with 2
fF on TB alone at the bench's full length though not when cut to 30 us, and
with 0.5, 5 or 10 fF on both at full length. It did not come with 2 fF on
both (cut and at full length) or with 5 fF on TB alone (full length). The
wire loads therefore step round the stall at this corner; its cause was not
found, and a later change to the netlist may bring it back. With 2 fF on TB
alone, the first 30 us of frame at fast took 74,787 accepted time points
against 75,050 on the reset of 6cb703d (run by hand).

In the whole run of b35ba09 frame took 47 minutes at tt, 44 at fast and 97
at slow, against the 100 minutes that signoff/nartic.toml gave the bench, so
frame now has 150. Why slow takes so much longer than on the reset of
6cb703d, whose whole run took 83 minutes in all, was not looked into.

3 Demodulator and clock
=======================

3.1 Dip lost to the loading of A
--------------------------------
A 1 Mohm R2 pulled A towards B and the pause dip fell to 33 mV. R2 is now ten
times A's source resistance (3 Mohm against 0.3 Mohm).

3.2 Filter resistors over the corners
-------------------------------------
rhigh moves by 0.62 to 1.44 over the corners, which moved the ILIM share and
tau2 too far. Every signal resistor of the demodulator is rppd.

3.3 ILIM copy saturated
-----------------------
A 5.7:1 copy of 23 uA drove A to 3.2 V and the slow-corner dip fell to
28.6 mV. The copy is 8:1.

3.4 Hysteresis with the wrong sign
----------------------------------
Swapped steering outputs gave negative feedback and 1.4 mV of hysteresis. The
two NOR outputs were exchanged.

3.5 Preset too weak
-------------------
The 12 nA hysteresis current could not move Y within the preset pulse. The
preset now sinks 400 nA from X for about 3 us after CAL falls.

3.6 Search decided wrongly
--------------------------
Without hysteresis the comparator could not resolve one or two LSB within one
slow cycle, and the search ended 8 to 13 mV off. During CAL a 4.4 Mohm link
from X to Y now caps the first-stage gain near 20, the second stage compares
against a matched X branch, and the tail and DAC currents were tripled.

3.7 Residual offset after the search
------------------------------------
offset at tt over 20 mismatch samples left 2 samples above 3 mV (worst
3.97 mV), because the comparator's offset in CAL differs from that in normal
operation by about one LSB. A larger DAC reference diode (16 um, LSB about
20% smaller) left one sample at 3.50 mV. Removing the half-LSB shift in CAL
left three samples out, so it was kept.

3.8 Clock Schmitt thresholds and current
----------------------------------------
The first Schmitt with lv feedback switched at 1.67 V of LA, lv keepers
stopped it at slow, and slow edges let the output inverter draw 4.8 uA at
fast. The cell now has weak hv keepers and a regenerative skewed inverter.

3.9 Envelope alone lost the pause where the bridge clamps
---------------------------------------------------------
Where the bridge clamps, a 10% pause moves the antenna by only a few percent
and the rail by a slow ramp, so the envelope alone gave too little on the
trailing edge (review, Section 4, finding 3). The bridge's output current,
copied 1:100 by MNRA and MNRB, now enters A through a common-gate PMOS held
one matched Vsg below VRECT, with 1.5 Mohm to VSS, and the envelope carries
0.4 of E through 0.4 Mohm. The ILIM sum of the first circuit was dropped.

3.10 B followed the replica's notch
-----------------------------------
At 105 C in the power-limited regime the replica current recovers within a
pause, and with tau2 near 5 us B followed that notch far enough for DOUT to
rise 1 us before the pause ended. R2 is 7.5 Mohm of rppd, whose own
capacitance is counted: with C2 of 0.67 pF B settles in about 10 us, and C1
of 0.22 pF gives A about 1.9 us.

3.11 Comparator in CAL unlike normal operation
----------------------------------------------
The first comparator changed its first-stage gain in CAL, so its offset in
CAL differed from normal operation by about one LSB (note 3.7). It now keeps
its 2.2 Mohm X-Y link in both modes, its second stage is a PMOS pair with a
shared tail, the trim units are equal fingers, and CAL differs only in the
hysteresis current, split 4 to X and 5 to Y for the half-LSB shift.

3.12 Open: the dip recovered inside a pause at fast
--------------------------------------------------
At ff and 105 C the limiter's held drive falls by about 1.5% over a pause,
against 0.1% at tt, and the shunt lets go of current. The rail stops
sagging after about 60 mV and climbs back within the pause, the bridge
replica rises above its value before the pause, and E regains 60 to 70% of
its dip. A then returns above B before the pause ends, by up to 47 mV at
0.4 V and 80 mV at 4.0 V (benches/dev/pause_env_dev.sp: nartic_rf, bias and
nartic_denv, two pauses, 30 uA), which is the 8 faults of frame and ask at
fast. With the shunt gate held by an ideal sample-and-hold, A - B stayed at
-28 mV inside the pause. A linear screen of the envelope network on the
simulated E and replica waveforms (replica weight 0 to 0.3, replica into
AE, 10 to 40 pF across R1, tau2 up to four times) found no setting that
holds the dip at fast and still gives 40 mV on both edges at tt, because
every input of the demodulator recovers. The drive must be held in the
limiter (note 1.26).

4 Benches
=========

4.1 Reset never reached the logic
---------------------------------
With RSTN low from time zero and no clock, the Verilated logic never saw a
reset edge, and the trim sat at 0000 rather than mid-scale during the raw
offset ramps, which then read 17 mV. The offset bench now gives RSTN a short
high pulse at 2 us, and the reset value of the trim is mid-scale (1000).

4.2 Quiescent bench fed from the antenna
----------------------------------------
At 0.2 V against a held 2.0 V rail the bridge's drop lifted the antenna about
0.9 V above the rail, and the demodulator's PMOS junctions conducted into the
measured rail (-35 uA). The bench runs at 0.12 V, the field that holds 2.0 V
at full load.

4.3 Whole-chip CPU time
-----------------------
A 128 us frame took 49 minutes of CPU at reltol 1e-4. At 1e-3 the first 25 us
ran in half the time and moved VRECT by 0.3 mV and VDD12 by 0.05 mV, so the
whole-chip benches use 1e-3. The frame record written at every time point was
82 MB and took frame.py six minutes to read, so frame and ask resample their
records at 2 ns before writing them.

4.4 ask servo
-------------
The first servo, an integrator on the reader's amplitude with no lower bound
near the field range, wound the field down to 0.08 V and left the rail at 1.2
to 1.4 V at 1.5 V (ask, whole sign-off run). The second slewed the field at
0.04 V per us between the weakest and the strongest field; at tt even the
weakest field held the rail at 3.22 V, and at slow and fast the rail ended
at 1.29 and 1.32 V. The third is a PI servo free from no field up to the
strongest, which settled the rail to 1.5041 V at tt with a field of 0.082 V,
but its integrator current was switched by comparisons at its bounds, and the
solver chattered there: ask stopped with a time step too small at tt 1.5 V.
The integrator's current is now continuous (a 10 uS conductance pulls it
back inside its bounds) and the servo fades out over the microsecond before
it freezes.

4.5 Quiescent current below the blocks' sum
-------------------------------------------
The first quiescent run read 2.99 uA at tt (1.90 uA for the control half,
1.09 uA for the field half), about 1 uA below the blocks' own benches. The
demodulator's envelope rectifier (M1 to M3 of nartic_denv) and the clock
extractor's input draw from LA and LB, not from VRECT, and the bench's rail
current does not see them. quiescent now senses the antenna pins of the
control half and prints that current beside the quiescent figure: 7.69 uA
from the rails and 1.86 uA from the antenna pins at tt after calibration
(signoff sim, tt). The rail figure grew with the regulator's start mode
(2.96 uA, note 2.6) and the limiter's window and deep comparators.

4.6 Isolated p-well stopped the solver
--------------------------------------
With the upper switches in isolated p-wells (note 1.18), the kit's isolbox
brings diodes with series resistance and n=100 leakage terms that carry
femtoamperes. At reltol 1e-3 onset stopped with a time step too small at
0.67 us at slow, ask at 0.85 us at tt (1.5 V) and at 58.9 us at fast
(whole sign-off run). reltol 1e-4 passes but doubles the CPU time (354
against 149 CPU-seconds for onset at slow). vntol of 10 uV and abstol of 10
pA, far below any figure printed, let ask and rect_clamp converge at every
corner. onset at slow with 20 uA still stopped at 0.67 us with them at
reltol 1e-3 once the limiter had changed (whole CI run), so onset keeps
reltol 1e-4 with the same vntol and abstol. The ask case at 3.3 V also stopped at its first time step,
because an .ic put 2.9 V on VRECT with every other node at zero; a bench
current now charges the storage capacitor within 0.55 us, so every block
powers up with the rail.

4.7 ask servo wound up during the precharge
-------------------------------------------
At fast the 1.5 V case settled 172 mV low. The precharge current overshot to
1.70 V on the fast corner's smaller storage capacitor, the integrator wound
up while the rail rose, and the servo then had to climb back through the
fields where the bridge carries nothing. The precharge now stops at its
target, the servo starts when it ends, and its integral and proportional
gains were raised about three and two times. The case then reached 1.5002 V
at fast. The pauses start 6 us later, at 24 us, because with the reset
release of note 2.8 calibration ends up to 22.4 us into the run (slow, 3.3 V).
In a pause at 1.5 V the isolated well's diodes then stopped the solver with
a time step too small: at fast with 60 Newton iterations a step (itl4), at
fast also with reltol 5e-4, and at tt with trapezoidal integration. The
well floats there between its two switches and follows LA through CPA to
about 50 mV above VRECT. With itl4 = 60 and a 1 ns maximum step the 1.5 V
case ran through at tt and fast (0 faults, rail within 0.6 mV), and so
did 10 Gohm from every node to ground (rshunt), which was not kept.

4.8 Load modulation at the reader
---------------------------------
modulation.sp toggles TXD at 423.75 kHz at 0.2 and 4.0 V with 22 uA on
VRECT. CLK keeps one edge a carrier cycle at every corner. The reader coil's
current changes by 0.78% at 0.2 V and by less than 0.002% at 4.0 V (signoff
sim modulation, tt), because the limiter takes up the switch's load in a
strong field: the antenna peak moves only from 2.96 to 2.90 V (fast). Whether
a reader can sense the tag at the strongest field is open. At slow the
weakest field held the rail at 1.06 to 1.17 V under 22 uA, below the 1.5 V
bottom of the rail's range.

4.9 Solver settings and run time
--------------------------------
The first 12 us of frame at tt (schematic, with the isolated wells) took 222 s
with the kit's gear integration, 28,575 accepted and 13,083 rejected time
points. Trapezoidal integration took 169 s, and trapezoidal with a charge
tolerance (chgtol) of 0.1 pC and 1 pC took 103 s and 76 s, with 7,187 accepted
and 1,583 rejected points at 1 pC, though the whole frame at 1 pC stopped at
14.6 us with a time step too small on an isolbox diode. The truncation
tolerance and the Newton iteration limit did not change a single time point,
and device bypass made the run slower. On the extracted substrate core of note
1.29 the coupling capacitance filled the sparse matrix, and factoring took 121
of 191 s, against 5.7 s with KLU. None of this was kept. In a whole run of the
substrate core with trapezoidal integration, 1 pC and KLU, every ask case,
frame at tt and slow, and one release_margin sample stopped with a time step
too small, and KLU failed the operating point of every offset sample with each
option set tried. Gear with 1 pC and the sparse solver still stopped ask (1.5
V, tt) at 2.5 us and frame (tt) at 21.9 us. The benches keep the kit's
settings. A 2 ns maximum step in ask, tried with the substrate core, stopped
the 1.5 V case at tt at 7.0 us (.ci/run of 79303e0), so ask keeps its 1 ns
step (note 4.7).

5 Weakest field and crossings
=============================

Two make targets stay outside CI. ``make -j3 weakest`` runs frame at the
weakest field and ``make -j3 crossings`` runs each block's shortest bench at
the crossings of the ranges. Each target fails when a run crashes or leaves
a figure unprinted (measure/figures.py), and prints a missed row without
failing on it. Every figure below comes from ngspice on the schematics and
was run once.

5.1 Frame at the weakest field
------------------------------
frame ran at vind = 0.2 V with its own 60 kohm load on VDD12 (20 uA at
1.2 V), by ``signoff sim signoff/nartic.toml frame -j 1 --corner C --at
vind=0.2 --out build/weakest/C``, the recipe of ``make weakest``, the three
corners side by side. The following table gives the figures against the
frame rows, whose limits are set at 0.4 V.

=================== ============ ========== ========== ===========
Figure              Row limit    tt         slow       fast
=================== ============ ========== ========== ===========
vrect_settled_v                  2.688 V    1.217 V    1.888 V
ready_us            <= 50 us     24.5       111        21.9
faults              0            0          9          0
vdd12_peak_v        <= 1.32 V    1.259      1.242      1.240
dip_min_mv          >= 40 mV     60.3       94.3       129.5
drive_change_pct    <= 3 %       3.38       801        0
limiter_on                       1          1          0
CPU-seconds                      2,250      3,340      1,890
=================== ============ ========== ========== ===========

At slow the front end does not come up at the weakest field. The rail
settles at 1.217 V, below the 1.5 V bottom of the VRECT range, reset and
calibration are not released by the end of the record (ready_us is the
record's end), and the count holds one reset fault and 8 missing DOUT edges.
The limiter's drive is still counted as on before the first pause and moves
by 801% inside it. At tt every row is met except frame_shunt_hold (3.38%
against 3%, 3.23% at 0.4 V). At fast the limiter is off at this field and
every row is met.

5.2 Crossings
-------------
benches/crossings.toml includes signoff/nartic.toml and adds three corners,
which signoff accepts from an including file (``signoff validate``). The
passives run opposite to the transistors and the HBT follows the
transistors. The following table gives the corners.

============ ======= ===== ======= ===== ===== ===== =======
Corner       Process vdd   Temp    res   cap   hbt   vrect
============ ======= ===== ======= ===== ===== ===== =======
ss_hot       ss      1.14  105 C   bcs   bcs   wcs   1.5 V
ff_cold      ff      1.26  -40 C   wcs   wcs   bcs   3.3 V
ff_hot_1v5   ff      1.26  105 C   wcs   wcs   bcs   1.5 V
============ ======= ===== ======= ===== ===== ===== =======

Each corner runs three commands: ``signoff sim benches/crossings.toml
bias_start ldo_reg por_trip knee offset -j 1 --corner C --samples 3``, then
``rect_eff ldo_loop`` at the rails of their rows (``--at vrect=1.5`` at
ff_hot_1v5), then ``modulation --at vind=0.2``. ``--samples 3`` gives knee
and offset 3 mismatch samples in place of 20, and gives bias_start, ldo_reg
and por_trip 3 samples beside their nominal run. At ss_hot and ff_cold the
first form of the target ran rect_eff and ldo_loop in the first command,
with 3 samples as well. At ff_hot_1v5 that form stopped before any run,
since ldo_reg has no vrect parameter, which led to the present form. The
following table gives the nominal figures against their rows.

========================== ============ ========== ========== ============
Figure                     Row limit    ss_hot     ff_cold    ff_hot_1v5
========================== ============ ========== ========== ============
bias_start.start_us        <= 5 us      0.648      1.221      0.857
bias_start.startup_na      <= 5 nA      0.0011     0.00002    0.0066
ldo_loop.phase_margin_deg  >= 45 deg    61.58      57.49      70.25
ldo_reg.vout_min_v         >= 1.14 V    1.192      1.193      1.191
ldo_reg.vout_max_v         <= 1.26 V    1.201      1.204      1.205
ldo_reg.vout_peak_v        <= 1.32 V    1.291      1.244      1.271
ldo_reg.start_us           <= 10 us     3.37       5.96       5.60
ldo_reg.ldo_iq_ua          <= 4 uA      3.65       2.47       2.83
por_trip.fall_v            >= 1.10 V    1.228      1.216      1.225
knee.clamp_v, 3 samples    <= 3.3 V     2.808      2.776      2.787
rect_eff.efficiency_pct    >= 50 %      58.3       70.6       67.1
rect_eff.stress_v          <= 3.3 V     2.278      2.201      1.771
offset.offset_cal_mv, 3    <= 3 mV      1.03       0.67       1.13
offset.offset_raw_mv, 3    <= 15 mV     1.70       1.77       1.64
offset.dout_edges_hold, 3  0            0          0          0
modulation.clk_missing     0            0          0          0
modulation.clk_extra       0            0          0          0
modulation.depth_pct                    0.17       0.21       0.23
========================== ============ ========== ========== ============

ldo_loop is the worst of its rails (1.5 and 3.3 V at ss_hot and ff_cold,
1.5 V at ff_hot_1v5) and of its three loads. rect_eff ran at 2.0 V, and at
1.5 V at ff_hot_1v5. Every nominal figure meets its row, and ss_hot misses
only the stretch goal of 65% (58.3%). modulation held VRECT at 1.74 V at
ss_hot and at only 1.21 and 1.22 V at ff_cold and ff_hot_1v5, below the
VRECT range, with no CLK edge missing.

ldo_reg, por_trip and ldo_loop were run again by the same commands after the
regulator's Miller loop was mended (design notes 2.9), and por_trip once
more after the reset gained its upper edge (design notes 2.10); their rows
above come from those runs. In the last por_trip runs every sample ran
through at all three corners, sample 2 at ff_cold included, which had
stopped with a time step too small on node VREF0 at 107 us in the runs
before, and the samples' falling edge on VRECT was at least 1.214 V. One
result of the mismatch samples still fails, and left figures unprinted and
made its target exit non-zero: rect_eff at ss_hot (first form), where 2 of 3
samples stopped with a time step too small on node LA at 2.5 ps. At ff_cold
its samples gave -745% to -5.7%, so the field search does not hold under
mismatch, and rect_eff now runs without samples. rect_eff, knee and
modulation ran before the rectifier's window timer gained its wire loads on
TB and EXP (design notes 2.10), and were not run again after it.

The crossing runs took about 620 CPU-seconds at ss_hot, 1,070 at ff_cold
and 470 at ff_hot_1v5 in its present form, about 20 minutes in all on two
and then three cores.
