=============================
NARTIC design review
=============================

1 Review of the plan
====================

The plan was reviewed against the specification before any design work, by
working concrete cases through it by hand. Nothing was simulated in that
review. The table below gives each finding, the fix taken into the plan, the
bench or run that covers it and its result in this landing. Results come from
the schematic (xschem netlists with estimated wire loads) unless a row says
otherwise, and name the bench and corner that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 14 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1.1
     - Pause invisible under limiting: at the strongest field a 10% pause moves the envelope by 1 to 10 mV, and DOUT stays low after the first pause
     - serious
     - ILIM, a 1:1000 replica of the shunt, is mirrored onto the envelope node; tau2 is 5 us, hysteresis 16 mV, and the dip budget 40 mV at every field and corner
     - ask at 1.5 and 3.3 V; frame
     - the ILIM replica was replaced by the held limiter and the bridge replica (Section 3, 3.1). frame at 0.4 V decodes all four pauses at tt and slow and misses them at fast (8 faults); ask decodes them at tt at 1.5 and 3.3 V and misses them at slow and fast (4 and 8 edge errors); the misses are listed
   * - 1.2
     - Rail overshoot at onset: at 4.0 V the rail rises at about 14 V/us and a limiter that needs 0.2 us overshoots by more than 1 V
     - serious
     - capacitive kick from VRECT into the shunt gate, with the diode MDG as its bleed
     - rect_clamp from onset and from a field step, every corner
     - met: the rail peaks at 2.789 V (tt), 2.823 V (slow) and 2.784 V (fast) in rect_clamp at 4.0 V, onset and field step, and no run stops
   * - 1.3
     - Knee window: a device-referenced knee spreads from 2.4 to 3.2 V, so the ask servo cannot reach 3.3 V at a low-knee corner
     - serious
     - the limiter compares VRECT/5.2 with VREF06; the ask servo is capped at the strongest field
     - rect_clamp; ask at 3.3 V, with the rail reached printed
     - the rail is held at 2.78 to 2.82 V over the corners (rect_clamp at 4.0 V); ask at 3.3 V runs at the strongest field and reaches 2.79 V (tt), 2.74 V (slow) and 2.84 V (fast), the limiter's own level
   * - 1.4
     - Reset inside the pause sag: at 1.5 V a pause sags the rail to 1.30 V, and a device-referenced 1.25 V falling threshold moves up by 190 mV at slow
     - serious
     - VRECT/2.33 against VREF06 (1.40 V rising, 1.20 V falling)
     - ask at 1.5 V at slow, RSTN watched through the pauses
     - por_trip: falling threshold 1.215 V (slow) and 1.228 V (fast); ask at 1.5 V at slow settles the rail at 1.517 V, its lowest in a pause is 1.468 V and reset holds; at fast the servo leaves the rail at 1.328 V, it falls to 0.885 V in a pause and reset falls once (listed)
   * - 1.5
     - Bootstrap overstress: a bootstrap capacitor charged to the full swing lifts the gate to 5.6 V
     - serious
     - the lift is set by a threshold reference to 0.2 to 0.3 V, so no boosted node exceeds the antenna by more than that; the antenna itself then runs up to 1 V above the rail at high current
     - core stress in rect_eff, rect_clamp and onset, held to 3.3 V
     - met: at most 2.26 V while rectifying (rect_eff), 3.15 V while limiting (rect_clamp), 3.05 V after a falling step (rect_step), 3.05 V at a strong onset (onset) and 3.09 V in steady limiting under load (ask at 3.3 V), over tt, slow and fast
   * - 1.6
     - Clock extractor swing: an attenuator that protects lv gates leaves 0.53 V at the weak end, and CLK stalls at slow
     - serious
     - hv input devices in the Schmitt trigger, attenuation 0.8
     - frame and ask at slow, CLK edges counted
     - met: no clock fault in frame at tt, slow and fast, nor in ask at any corner (one CLK edge a carrier cycle after ready)
   * - 1.7
     - LDO phase margin at zero load: two poles below crossover leave 0 to 20 degrees
     - serious
     - nested Miller compensation, 1.5 uA minimum internal load
     - ldo_loop at 0, 1 and 20 uA, 1.5 and 3.3 V
     - met: at least 59.0 deg with the loop opened at the second stage's input, every loop of the regulator closed through it (ldo_loop, signoff sim, tt, slow and fast)
   * - 1.8
     - VDD12 overshoot at onset: the unbiased amplifier leaves the pass gate low, and VDD12 follows VRECT towards 3 V
     - serious
     - the pass gate is held at VRECT until the bias is valid
     - VDD12 peak in frame, onset (0 and 20 uA) and ldo_reg start-up ramps, held to 1.32 V
     - met: ldo_reg 1.221 / 1.248 / 1.214 V (tt / slow / fast), frame 1.199 / 1.243 / 1.260 V, onset 1.204 / 1.199 / 1.221 V
   * - 1.9
     - Weakest field: at 0.1 V a cap corner detunes the tank and the chip reaches only 0.8 to 1.0 V
     - serious
     - range 0.2 to 4.0 V; C_tune 68.4 pF with about 0.5 pF of the chip's own
     - frame at 0.4 V at every corner, settled rail printed
     - frame at 0.4 V: rail settled at 3.23 V (tt), 2.59 V (slow), 3.00 V (fast)
   * - 2.1
     - Calibration hand-over: a cleared last bit leaves CMP low, so DOUT falls at CALDONE
     - minor
     - one more slow cycle at the final code, CAL falls one slow cycle before CALDONE, and the comparator presets high for about 3 us as hysteresis returns
     - frame (extra DOUT edges counted from calibration onward)
     - met: no extra DOUT edge from calibration onward in frame at tt, slow and fast
   * - 2.2
     - Offset read through hysteresis: a one-way ramp trips at offset plus half the hysteresis
     - minor
     - ramps up and down; the midpoint is the offset, the difference the hysteresis
     - offset
     - done in offset; hysteresis 21 to 26 mV at nominal (offset, no mismatch)
   * - 2.3
     - Late reference: with VREF06 low the LDO regulates to twice VREF06 and a detector on the same reference reads it as valid
     - minor
     - a device-referenced VDD12 floor near 0.9 V also holds reset
     - one run outside CI with VREF06 late
     - run once (VREF06 ramped from 20 to 120 us, tt): RSTN stayed low until VDD12 reached 1.16 V
   * - 2.4
     - Trim span over temperature: the LSB scales with absolute temperature, and the span shrinks to about +-12 mV at -40 C
     - minor
     - span set at -40 C, half-LSB shift during CAL
     - offset at slow and fast
     - span -14.9 / +11.7 mV at slow (dcmp_dev, not in CI), 7% short of the plan; offset after the search, worst of 20 samples: 3.50 mV (tt), 2.04 mV (slow), 5.36 mV (fast), against 3 mV
   * - 2.5
     - CAL short levels: an NMOS driven from VDD12 cannot short inputs at 1 to 3.3 V
     - minor
     - level-shifted transmission gate
     - offset, shorted inputs probed
     - met: the shorted inputs differ by 0.4 uV at tt (offset, no mismatch)
   * - 2.6
     - CPU time: a fixed settling wait in ask costs about 300k time points a run
     - minor
     - pauses start at 55 us, after ready and settling; whole-chip decks run at reltol 1e-3 and resample their records at 2 ns
     - run times in README.md
     - still over the aim: see Section 3, 3.3

2 Second review of the plan
===========================

A second reading of the plan and the specification, again without
simulation, gave six more cases. Each is listed below with its state in this
landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 14 22

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 1
     - Onsets between 0.2 and 0.85 V raise the rail at under 3 V/us, below the kick, while the precise loop waits for the bias, so the rail can pass 3.3 V
     - the limiter's error amplifier has a resistor tail and needs no bias, so the loop runs as soon as VREF06 does; onsets at 0.2, 0.4, 0.8 and 1.5 V added to rect_clamp (project rows rail_clamp_any_onset and core_stress_limiting)
     - rect_clamp at 0.2, 0.4, 0.8, 1.5 and 4.0 V
     - fixed: the rail stays at or below 2.814 V over those onsets at every corner and no device sees more than 3.15 V (rect_clamp)
   * - 2
     - The comparator can latch low when CAL ends with a residual of either sign, so DOUT falls at CALDONE and misses the first pause
     - the comparator presets high for about 3 us as CAL falls, and CAL falls one slow cycle before CALDONE
     - frame (extra DOUT edges from calibration onward); a frame with offsets that leave each residual sign
     - handled in the design; no extra edge at CALDONE in frame at tt and slow; offset holds A and B together through calibration in every sample and counts no DOUT edge in 20 samples at each corner (offset_hold_edges)
   * - 3
     - With VREF06 = VRECT/2 below 1.2 V the falling-rail comparator never trips, and reset stays high down to 0.9 V
     - the falling VRECT threshold is set near 1.25 V by a switched divider tap, with the hysteresis in the divider
     - por_trip, rail lowered at 0 and 20 uA (project row reset_falling_rail)
     - fixed: reset falls at 1.215 V (slow) and 1.228 V (fast) with the rail lowered slowly at 0 and 20 uA (por_trip)
   * - 4
     - A slow-corner design that needs 0.3 V of field is dead from 0.2 to 0.3 V, yet every row passes
     - frame at 0.2 V with 20 uA at every corner
     - frame at 0.2 V
     - not met (listed as weakest_field): make weakest ran frame at 0.2 V with 20 uA once at each corner; at slow the rail stays at 1.217 V and reset is never released (9 faults), tt misses only the shunt hold (3.38%), fast meets every row (design notes 5.1)
   * - 5
     - TXD is never driven, and load modulation can stop CLK at the weakest field
     - specify the load and require CLK during modulation; a run that toggles TXD
     - a modulation run at 0.2 and 4.0 V
     - met: modulation.sp toggles TXD at 423.75 kHz at 0.2 and 4.0 V with 22 uA on VRECT, and no CLK edge is missing or extra at any corner (whole run of 3ed0376); the depth at the reader is under 0.002% at 4.0 V (design notes 4.8)
   * - 6
     - The reset release threshold lies inside the LDO's allowed range, so a part with opposite offsets never releases reset
     - joint budget for the LDO and POR offsets; VDD12 release threshold kept at 1.14 V or above
     - release_margin, 20 mismatch samples a corner (project row reset_release_margin); por_trip
     - met: release_margin at least 34.4, 27.9 and 34.4 mV over 20 samples at tt, slow and fast (whole run of b35ba09)

3 Review of the first circuit
=============================

The first circuit was reviewed from its netlists, its pending list and one
whole CI run. Each finding below gives the failing case as simulated then,
the fix taken, the bench or run that covers it and its result in this
landing. Results come from the schematic and name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 14 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 3.1
     - Pause lost where the limiter starts to act: frame at 0.4 V, tt, the 1:8000 shunt share on A moved by 5 mV in a pause, and all four pauses were missed (8 faults)
     - serious
     - the limiter attacks from the antenna peak and holds its gate through a window of about 12 us below the knee before it releases; the held leak runs only while the clamp drives; the bridge's output current joins A through a 1:100 replica
     - frame at tt (function_typical), ask at 3.3 V, dip of A - B and drive change printed
     - met at tt: frame at 0.4 V gives 0 faults, a dip of A - B of 76.5 mV at both edges and ready at 21.5 us (signoff sim frame, tt); the drive still moves by 3.2% in a pause (frame_shunt_hold, listed). frame at slow also gives 0 faults (ready 25.6 us, dip 137.8 mV); at fast it gives 8 faults (listed under function)
   * - 3.2
     - Core overstress at onsets and field steps: 4.6 to 5.0 V on the core, and at -40 C the field step stopped the simulator
     - serious
     - upper switches in isolated p-wells switched to the lower of pin and rail, a lift that follows a replica of their threshold, knee near 3.1 V, limiter attack from the antenna peak and a fast clamp
     - stress rows of rect_eff, rect_clamp, rect_step, onset and ask at 3.3 V, every corner
     - met at every corner: the worst device sees 3.15 V in rect_clamp (0.2 to 4.0 V), 3.05 V in rect_step, 3.05 V at a 4.0 V onset, 2.26 V while rectifying and 3.09 V in steady limiting under load (ask at 3.3 V, fast); signoff sim runs of each bench at tt, slow and fast
   * - 3.3
     - CI too slow: about 37,000 CPU-seconds, 89 minutes on 8 cores
     - serious
     - block benches where a row does not name the whole chip (onset without the control half, ask without the regulator), settled starts, fast offset ramps, one-transient efficiency search, longest benches listed first
     - the CPU table of README.md, from one whole run
     - not met: the README gives each bench's run time from one whole run of 6aed721, 72 minutes and 24,500 CPU-seconds, with frame and ask at about 15,400; listed as ci_cpu_budget; faster solver settings were tried and stopped runs (design notes 4.9)
   * - 3.4
     - ask never reached 1.5 V: at tt the weakest field held 3.22 V; at slow and fast the rail ended at 1.29 to 1.32 V
     - serious
     - a PI servo free from no field up to the strongest, with a continuous integrator current, settling while calibration runs; the bench prints the rail reached and its lowest value in a pause
     - ask at 1.5 and 3.3 V, every corner (ask_rail_settled, ask_reset_held)
     - met at every corner in the whole run of 3ed0376: the rail within 0.55, 3.06 and 0.22 mV of 1.5 V at tt, slow and fast, and reset held through the pauses; ask at 1.5 V decodes every pause at every corner, and at 3.3 V misses 2 at slow and 8 at fast (ask_decode, listed)
   * - 3.5
     - Regulator too slow to start: ready_time 51.1 us at slow, VDD12 needing 23 to 30 us
     - serious
     - a start mode that runs the pass device as a slope-servoed mirror and hands over at 1.18 V; up to 4 uA for the regulator
     - ldo_reg (vdd12_start_time, regulator_supply_current), frame (ready_time), ldo_loop
     - met: VDD12 valid 3.4 to 6.0 us after BOK over the corners, 2.5 to 3.6 uA for the regulator (ldo_reg, signoff sim); ready 23.5 us at tt and 20.4 us at fast (frame, signoff sim)
   * - 3.6
     - Calibrated offset above 3 mV: 3.50 mV at tt and 5.36 mV at fast
     - serious
     - the comparator in CAL differs from normal operation only in its hysteresis current; equal trim fingers
     - offset, 20 samples at each corner
     - met: worst calibrated offset 0.91 mV (tt), 0.81 mV (slow), 1.11 mV (fast) over 20 samples each, and no DOUT edge while A and B are held together (offset)
   * - 3.7
     - Weakest field at a detuned corner: rect_eff needed 0.31 V (slow) and 0.29 V (fast) for 2.0 V at 20 uA
     - serious
     - none in the plan; frame at 0.2 V with 20 uA at every corner as a make target with its result recorded
     - make weakest
     - not run: make weakest is not built (listed as weakest_field); rect_eff needs 0.098 V (tt), 0.267 V (slow) and 0.212 V (fast) of field for 2.0 V at 20 uA
   * - 3.8
     - Quiescent current 1 uA below the blocks' sum
     - serious
     - quiescent prints the current drawn from the antenna pins beside iq_ua
     - quiescent
     - quiescent prints 6.67 uA from the rails and 1.87 uA from the antenna pins at tt (signoff sim)
   * - 3.9
     - The bootstrap added 3.7 points over diode-connected upper switches
     - serious
     - isolated p-wells remove the body effect; the lift follows a replica of the switch's threshold at its source potential
     - rect_eff, which prints the lift reached
     - rect_eff gives 66.1% (tt), 74.5% (slow) and 55.1% (fast) with a lift of 0.43, 0.55 and 0.29 V; the comparison with the lift off (benches/dev/rect_eff_nolift.sp) was not rerun for this landing; switches in the substrate, tried so that the drawn core could pass LVS, gave 57.2, 64.5 and 48.6% at 200 um and lost function_typical (design notes 1.29)

4 Review of the revised plan
============================

The revised plan was read again, with hand estimates and no simulation. Its
findings and their state in this landing are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 14 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 4.1
     - A 50 us release does not hold the shunt through a pause (32% of conductance at 4.0 V)
     - serious
     - the gate is held for a window of about 12 us below the knee, then released; the held drive's leak runs only while the clamp drives
     - frame_shunt_hold and ask_shunt_hold (drive change in a pause, at most 3%)
     - not met: 3.2% at tt in frame and 6.8% at tt in ask at 3.3 V, more at slow and fast (listed, design notes 1.24 to 1.26)
   * - 4.2
     - An overshoot with a slow release starves the rail, and CLK stops
     - serious
     - attack from the antenna peak; release after the hold window; a deep release once the antenna falls well below the level
     - rect_clamp step from 4.0 to 0.4 V with 25 uA (rail_after_falling_step), frame with CLK counted from onset, onset
     - met: after the step from 4.0 to 0.4 V with 25 uA the rail stays at 2.602 V or above at tt (rect_step); no clock fault in frame at tt and fast
   * - 4.3
     - Where the bridge clamps, the pause is a slow ramp, and DOUT rises 8 to 10 us late
     - serious
     - a 1:100 replica of the bridge's output current enters A through a common-gate input
     - ask at 1.5 V and frame at slow and fast, dip of A - B at both edges, each DOUT edge within 4 us
     - met at tt (ask at 1.5 V: 0 edge errors, dip 44.7 mV); at slow and fast ask still misses pauses (4 and 8 edge errors, listed under ask_decode)
   * - 4.4
     - The regulator cannot cross at 100 kHz at no load
     - serious
     - start within 10 us of BOK by a start mode, not by the loop's bandwidth
     - ldo_loop (crossover and margin per load), ldo_reg (vdd12_start_time), frame (ready_time)
     - ldo_loop, opened at the second stage's input: crossover 105 to 947 kHz with at least 59.0 deg at 0, 1 and 20 uA; the start mode makes the start 4.8 us at tt (ldo_reg, signoff sim)
   * - 4.5
     - The CPU budget did not add up (about 18,000 CPU-seconds)
     - serious
     - a budget per bench, block benches, settled starts, fast offset ramps
     - the README's CPU table from one whole run
     - not met: see 3.3
   * -
     - Steady limiting under load is not stressed; the pause sag at 1.5 V; the antenna port range
     - minor
     - ask at 3.3 V prints the stress; the sag is budgeted with the quiescent current; the port range is 3.3 V peak
     - ask (core_stress_steady_limiting, vrect_pause_min_v)
     - ask at 3.3 V prints the stress (2.99 V at tt, 3.09 V at fast) and the rail's lowest value in a pause (2.42 V at tt)

5 Faults found in verification
==============================

Faults found after the reviews, by benches that the reviews did not ask for,
are listed below with their fix and result.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 14 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 5.1
     - Opened at XM6's gate, the Miller loop crossed 0.2 to 0.6 MHz with 4 to 31 deg
     - serious
     - C3 of 5 pF behind 400 kohm, shorted in start mode; rail slope feed into X2
     - ldo_loop
     - met: at least 59.0 deg
   * - 5.2
     - After a field gap, reset released at 1.26 to 1.36 V during VDD12's overshoot
     - serious
     - Reset's upper edge at 1.23 V before the first release; timer restarted by the rail after it
     - gap
     - met: 1.159 to 1.229 V (whole run of b35ba09)
