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
     - missed: at tt frame at 0.4 V decodes none of the four pauses (8 missing edges), since the limiter already holds the antenna there and ILIM is too small to give the dip; frame at slow and fast decodes all four; ask at 1.5 V misses pauses at slow and fast (edge errors 4 and 8)
   * - 1.2
     - Rail overshoot at onset: at 4.0 V the rail rises at about 14 V/us and a limiter that needs 0.2 us overshoots by more than 1 V
     - serious
     - capacitive kick from VRECT into the shunt gate, with the diode MDG as its bleed
     - rect_clamp from onset and from a field step, every corner
     - met at tt (3.242 V) and fast (3.261 V), rect_clamp at 4.0 V; at slow the field-step run stops with a time step too small as the antenna passes 5 V, after the onset had reached 3.230 V
   * - 1.3
     - Knee window: a device-referenced knee spreads from 2.4 to 3.2 V, so the ask servo cannot reach 3.3 V at a low-knee corner
     - serious
     - the limiter compares VRECT/5.2 with VREF06; the ask servo is capped at the strongest field
     - rect_clamp; ask at 3.3 V, with the rail reached printed
     - rail held at 3.23 to 3.26 V over the corners (rect_clamp); ask at 3.3 V: see README.md
   * - 1.4
     - Reset inside the pause sag: at 1.5 V a pause sags the rail to 1.30 V, and a device-referenced 1.25 V falling threshold moves up by 190 mV at slow
     - serious
     - VRECT/2.33 against VREF06 (1.40 V rising, 1.20 V falling)
     - ask at 1.5 V at slow, RSTN watched through the pauses
     - por_trip: falling threshold 1.22 to 1.23 V over the corners; ask at 1.5 V at slow: the bench's servo left the rail at 1.32 V, where the pauses were missed (4 edge errors) but reset did not fall
   * - 1.5
     - Bootstrap overstress: a bootstrap capacitor charged to the full swing lifts the gate to 5.6 V
     - serious
     - the lift is set by a threshold reference to 0.2 to 0.3 V, so no boosted node exceeds the antenna by more than that; the antenna itself then runs up to 1 V above the rail at high current
     - core stress in rect_eff, rect_clamp and onset, held to 3.3 V
     - met while rectifying (2.97 to 3.15 V, rect_eff); missed while limiting (4.56 to 5.01 V, rect_clamp at 4.0 V) and at a strong onset (4.50 to 4.58 V, onset)
   * - 1.6
     - Clock extractor swing: an attenuator that protects lv gates leaves 0.53 V at the weak end, and CLK stalls at slow
     - serious
     - hv input devices in the Schmitt trigger, attenuation 0.8
     - frame and ask at slow, CLK edges counted
     - met: no clock fault in frame at tt, slow and fast (one CLK edge a carrier cycle after ready)
   * - 1.7
     - LDO phase margin at zero load: two poles below crossover leave 0 to 20 degrees
     - serious
     - nested Miller compensation, 1.5 uA minimum internal load
     - ldo_loop at 0, 1 and 20 uA, 1.5 and 3.3 V
     - met: 87.2 to 87.5 deg at every corner (ldo_loop)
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
     - a whole sign-off run takes over an hour on 8 cores, longer than the 30 minute aim; frame alone takes 33 minutes of one core at tt (README.md)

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
     - fixed for the rail at tt and fast (3.240 and 3.243 V over those onsets); at slow the runs at 0.8 and 1.5 V stop at their field step, listed; device stress 3.7 to 5.0 V, listed
   * - 2
     - The comparator can latch low when CAL ends with a residual of either sign, so DOUT falls at CALDONE and misses the first pause
     - the comparator presets high for about 3 us as CAL falls, and CAL falls one slow cycle before CALDONE
     - frame (extra DOUT edges from calibration onward); a frame with offsets that leave each residual sign
     - handled in the design; no extra edge at CALDONE in frame at tt and fast; the run with each residual sign is not built (listed as offset_sign)
   * - 3
     - With VREF06 = VRECT/2 below 1.2 V the falling-rail comparator never trips, and reset stays high down to 0.9 V
     - the falling VRECT threshold is set near 1.25 V by a switched divider tap, with the hysteresis in the divider
     - por_trip, rail lowered at 0 and 20 uA (project row reset_falling_rail)
     - fixed: reset falls at 1.225 V (tt), 1.218 V (slow), 1.232 V (fast) with the rail lowered slowly at 0 and 20 uA (por_trip)
   * - 4
     - A slow-corner design that needs 0.3 V of field is dead from 0.2 to 0.3 V, yet every row passes
     - frame at 0.2 V with 20 uA at every corner
     - frame at 0.2 V
     - still open (listed as weakest_field): the run takes about an hour of CPU a corner and is not in CI. rect_eff needed 0.31 V (slow) and 0.29 V (fast) of field for 2.0 V at 20 uA, which suggests that the detuned corners fall short at 0.2 V; that was not run
   * - 5
     - TXD is never driven, and load modulation can stop CLK at the weakest field
     - specify the load and require CLK during modulation; a run that toggles TXD
     - a modulation run at 0.2 and 4.0 V
     - still open (listed as modulation): the switch and its 1 kohm load are built, no bench drives TXD yet
   * - 6
     - The reset release threshold lies inside the LDO's allowed range, so a part with opposite offsets never releases reset
     - joint budget for the LDO and POR offsets; VDD12 release threshold kept at 1.14 V or above
     - release_margin, 20 mismatch samples a corner (project row reset_release_margin); por_trip
     - fixed: release_margin at least 18.4 mV over 20 samples at tt, and 14.4 mV (slow) and 20.4 mV (fast) in a run outside CI; VDD12 release threshold 1.151 to 1.159 V (por_trip)
