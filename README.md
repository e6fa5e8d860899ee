# NARTIC

NARTIC is the 13.56 MHz analog front end of a batteryless ISO/IEC 18000-3
sensor tag in IHP SG13G2. A gate cross-connected NMOS bridge rectifies the
tuned tag coil onto a 1 nF storage capacitor (VRECT, 1.5 to 3.3 V). Its upper
switches sit in isolated p-wells and their gates are lifted by bootstrap
capacitors, by a lift that follows a replica of the switch's threshold. A
shunt limiter across the antenna attacks from the antenna's peak and holds
its gate while the antenna is up to about 10% below its level, so that a 10%
reader pause reaches the demodulator as a step; a deeper fall releases it
after a hold window, and a fall below about 60% at once. A beta-multiplier bias, an LDO with a start mode (VDD12, 1.2 V),
a power-on reset, a clock extractor and an ASK demodulator, which adds a 1:100
replica of the bridge's output current to the envelope, run from VRECT. At
every power-up a successive-approximation search, written in SystemVerilog,
trims the demodulator's comparator before any data leaves the chip.

```
 reader --k=0.05-- L2 2.0 uH --+-- LA --+------------------+------------------+
                               |        |                  |                  |
                            C_tune   nartic_rect        nartic_clkx        nartic_demod
                            68.4 pF  bridge, boot-      attenuator and     envelope + bridge replica,
                               |     strap, limiter     Schmitt -> CLK     R1C1, R2C2, comparator,
                               +-- LB --+  | IBR ----------------------->  trim DAC, CAL short
                                        |                                     | CMP   ^ TRIM, CAL
   TXD -> nartic_mod (LA-LB)            +-> VRECT (1 nF)                      v       |
                                            nartic_bias -> nartic_ldo -> VDD12 -> nartic_cal (SV, CLK/16)
                             VREF06 ------> limiter, LDO, POR   nartic_por -> RSTN      DOUT, CALDONE
```

## 1 Results

The table below gives each row of the specification with the worst figure at
each corner from one whole sign-off run (`bash .ci/run` in a clean clone of
commit b35ba09 with an empty HOME), whose cells and benches are those of
this commit.
Every figure comes from ngspice on
the xschem schematics with estimated wire loads; the rectifier core is drawn
(`layout/nartic_rect.tcl`, DRC-clean) but not yet extracted, and no figure
comes from a model. A row that is not met is listed in `signoff/pending` with
its reason. Upper switches in the substrate, which would let the drawn core
pass LVS and extraction, were tried at three widths and lost function_typical,
rail_after_falling_step and limiter_stability (design notes 1.29), so the core
keeps its isolated p-wells.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| rectifier_efficiency | >= 50 % | 66.1 % | 74.5 % | 55.0 % | rect_eff at 2.0 V, 20 uA | met on the schematic (core not drawn) |
| rectifier_efficiency_typical (stretch) | >= 65 % | 66.1 % | | | rect_eff | met on the schematic |
| rail_clamp | <= 3.3 V | 2.789 V | 2.823 V | 2.784 V | rect_clamp at 4.0 V | met on the schematic |
| limiter_stability | <= 20 mV | 4.4 mV | 7.0 mV | 3.5 mV | rect_clamp at 4.0 V | met on the schematic |
| regulated_rail_low | >= 1.14 V | 1.193 V | 1.193 V | 1.192 V | ldo_reg | met |
| regulated_rail_high | <= 1.26 V | 1.203 V | 1.205 V | 1.201 V | ldo_reg | met |
| regulator_phase_margin | >= 45 deg | 74.6 deg | 60.5 deg | 59.0 deg | ldo_loop, opened at the second stage's input, worst of 1.5 and 3.3 V and 0, 1, 20 uA | met |
| bias_startup_time | <= 5 us | 0.81 us | 0.92 us | 0.79 us | bias_start | met |
| bias_startup_idle | <= 5 nA | 0.00002 nA | 0.00001 nA | 0.008 nA | bias_start | met |
| quiescent_current | <= 12 uA | 6.71 uA | | | quiescent; excludes the calibration logic, which the benches run as a code model with no supply current, so the logic's own current is not yet included | met |
| comparator_offset | <= 3 mV, 20 samples | 0.91 mV | 0.81 mV | 1.11 mV | offset | met |
| comparator_offset_untrimmed (stretch) | <= 15 mV | 4.12 mV | 4.34 mV | 4.44 mV | offset | met |
| ready_time | <= 50 us | 23.6 us | 29.0 us | 20.6 us | frame at 0.4 V | met |
| function_typical | 0 faults | 0 | | | frame at 0.4 V | met |
| function | 0 faults | 0 | 0 | 8 | frame at 0.4 V | missed at fast |
| ask_decode | 0 errors | 0 | 2 | 8 | ask at 1.5 and 3.3 V | met at tt and at 1.5 V; missed at 3.3 V at slow and fast |
| model_efficiency_agreement | <= 3 pp | | | | model_eff | model not built |
| model_inventory_frame (stretch) | 0 errors | | | | model_frame | model not built |
| logic_bench, logic_reset, logic slack and routing | | | | | logic benches and flow | not built |

The project's own rows come from the design review.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| core_stress_rectifying | <= 3.3 V | 2.24 V | 2.22 V | 2.26 V | rect_eff | met |
| core_stress_limiting | <= 3.3 V | 3.14 V | 3.15 V | 3.14 V | rect_clamp, 0.2 to 4.0 V | met |
| rail_clamp_any_onset | <= 3.3 V | 2.763 V | 2.814 V | 2.770 V | rect_clamp, 0.2 to 1.5 V | met |
| rail_after_falling_step | >= 2.5 V | 2.602 V | 2.612 V | 2.612 V | rect_step, 4.0 to 0.4 V, 25 uA | met |
| core_stress_falling_step | <= 3.3 V | 3.03 V | 3.05 V | 3.04 V | rect_step | met |
| vdd12_peak_frame | <= 1.32 V | 1.223 V | 1.228 V | 1.225 V | frame at 0.4 V | met |
| vdd12_peak_onset | <= 1.32 V | 1.237 V | 1.228 V | 1.262 V | onset at 4.0 V, 0 and 20 uA | met |
| core_stress_onset | <= 3.3 V | 3.02 V | 3.05 V | 3.03 V | onset at 4.0 V, 0 and 20 uA | met |
| vdd12_peak_start | <= 1.32 V | 1.270 V | 1.242 V | 1.274 V | ldo_reg start-up ramps | met |
| vdd12_start_time | <= 10 us | 4.8 us | 6.0 us | 3.4 us | ldo_reg, BOK to VDD12 valid | met |
| regulator_supply_current | <= 4 uA | 2.95 uA | 2.50 uA | 3.56 uA | ldo_reg | met |
| vdd12_peak_brownout | <= 1.32 V | 1.252 V | 1.237 V | 1.264 V | brownout, 0.8 V for 5 us | met |
| vdd12_at_reset_release | 1.14 to 1.26 V | 1.175 to 1.226 V | 1.177 to 1.229 V | 1.159 to 1.189 V | gap, VRECT drained to 1.02 V and back in 3 or 10 us, 0 and 20 uA | met |
| reset_falling_rail | >= 1.10 V | 1.222 V | 1.215 V | 1.228 V | por_trip | met |
| reset_release_margin | >= 0 mV, 20 samples | 34.4 mV | 27.9 mV | 34.4 mV | release_margin | met |
| limiter_knee | <= 3.3 V, 20 samples | 2.826 V | 2.868 V | 2.826 V | knee, DC antenna level at 23 mA | met |
| modulation_clk_missing, _extra | 0 | 0 | 0 | 0 | modulation at 0.2 and 4.0 V | met |
| offset_hold_edges | 0, 20 samples | 0 | 0 | 0 | offset | met |
| frame_pause_dip | >= 40 mV | 76.9 mV | 137.8 mV | 95.7 mV | frame at 0.4 V, both edges | met |
| frame_shunt_hold | <= 3 % | 3.25 % | 2.16 % | 31.9 % | frame at 0.4 V | missed at tt and fast |
| ask_pause_dip | >= 40 mV | 41.9 mV | -2.0 mV | 113.9 mV | ask, both edges | missed at slow (3.3 V) |
| ask_shunt_hold | <= 3 % | 5.8 % | 855 % | 39.7 % | ask | missed |
| ask_rail_settled | <= 30 mV | 0.55 mV | 3.08 mV | 0.22 mV | ask at 1.5 V | met |
| ask_reset_held | 0 | 0 | 0 | 0 | ask | met |
| core_stress_steady_limiting | <= 3.3 V | 2.94 V | 2.97 V | 2.99 V | ask at 3.3 V | met |

## 2 Set-up and use

Two commands do all set-up and work on a fresh machine of this kind:

| Command | Does |
|---|---|
| `make signoff` | installs the Python packages, netlists the xschem cells, builds the Verilator model of the calibration logic, and runs `signoff run signoff/nartic.toml` |
| `make test` | installs the Python packages and runs the measurement code's tests (`python3 -m pytest -q tests`) |

`bash .ci/run` does both, as CI does, and prints `signoff/pending`.

Two more targets run outside CI, with their results in the design notes
(Section 5). Each fails on a crash or a missing figure and prints the rows it
misses without failing.

| Command | Does |
|---|---|
| `make -j3 weakest` | frame at 0.2 V with 20 uA at tt, slow and fast |
| `make -j3 crossings` | the short benches at ss_hot, ff_cold and ff_hot_1v5 (`benches/crossings.toml`) |
| `make layout` | draws the rectifier core (`layout/nartic_rect.tcl`) into `build/layout/nartic_rect.gds`; `make all` includes it |

The tools are those of the machine: ngspice 45 with OSDI and XSPICE
(`d_cosim`), xschem, Verilator with ngspice's `vlnggen` script, the IHP SG13G2
kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest
(`requirements.txt`). `signoff` is the project's sign-off command. It runs
the benches at the locked corners and judges every row, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

While designing, one bench runs at one corner with
`signoff sim signoff/nartic.toml BENCH --corner tt`.

## 3 Benches

Each bench is a plain ngspice deck in `benches/`, listed in
`signoff/nartic.toml` with the longest runs first. ldo_loop opens the
regulator's loop inside the cell, in series with the gate of its second
stage, so `benches/ldo_loop.py` writes that opened copy of the run's netlist,
runs `benches/ldo_loop.sp` on it and reads the margins. The following table gives
each bench's runs and the sum of their wall times, each from its run
folder's first to its last file, in one whole sign-off run (`bash .ci/run`
in a clean clone of b35ba09, eight runs at a time on 8 cores, with nothing
else running but one ngspice run by hand in its last six minutes), beside
the budget of the plan. The run took 98 minutes.

| Bench | Runs | Seconds, all runs | Budget of the plan |
|---|---|---|---|
| frame | 3 | 11,338 | 3,000 |
| ask | 6 | 9,324 | 3,000 |
| rect_clamp | 15 | 4,528 | 1,500 |
| onset | 6 | 2,024 | 600 |
| offset | 60 | 1,245 | 1,500 |
| quiescent | 1 | 879 | 200 |
| modulation | 6 | 813 | in "the rest", 800 |
| rect_step | 3 | 754 | in "the rest", 800 |
| rect_eff | 3 | 658 | 400 |
| release_margin | 60 | 268 | in "the rest", 800 |
| ldo_loop | 6 | 232 | in "the rest", 800 |
| gap | 12 | 117 | in "the rest", 800 |
| brownout | 3 | 111 | in "the rest", 800 |
| ldo_reg | 3 | 92 | in "the rest", 800 |
| knee | 60 | 92 | in "the rest", 800 |
| por_trip | 3 | 66 | in "the rest", 800 |
| bias_start | 3 | 5 | in "the rest", 800 |
| total | | 32,546 | 12,000 with model and logic |

frame at slow alone took 97 minutes, nearly all of the run's length, and
frame has 150 minutes in `signoff/nartic.toml`. The plan's budget is
12,000 CPU-seconds and 30 minutes on 8 cores for a whole run; this run is
nearly three times over it, and the miss is listed in `signoff/pending`
(ci_cpu_budget).
A whole-chip transient needs about 2,000 accepted time points a simulated
microsecond, each with about three Newton iterations, and nine tenths of
the time goes to loading the device models. Faster solver settings were
tried and stopped runs (design notes 4.9).

The decks in `benches/dev/` were used only while designing and are not part
of sign-off. Each includes the fixtures as a bench in `benches/` does and
runs with the kit's corner libraries placed before it, as in a run.sp that
`signoff sim` writes.

| Deck | For |
|---|---|
| bridge_drop.sp, bridge_leak.sp | bridge current into a held rail from a held antenna peak, and its reverse leakage with no field |
| rect_eff_nolift.sp | rect_eff with the bootstrap lift taken out, for the lift's worth |
| hold_dev.sp | nartic_rf alone through three pauses: the limiter's held drive and hold window |
| pause_dev.sp | the demodulator through pauses in the three regimes |
| demod_dev.sp, dcmp_dev.sp | the demodulator's idle currents and one pause with stand-ins; the comparator's thresholds in both modes and the trim span |
| clkx_dev.sp | clock edges per carrier cycle from the clock extractor |
| ldo_start_dev.sp, ldo_step_dev.sp | one start of the regulator with its internal nodes, and load steps on it settled |
| pause_env_dev.sp | nartic_rf, bias and the envelope network through two pauses with the real limiter, for the split of A into envelope and replica |
| por_start_dev.sp | one reset release on a rail that rises within a microsecond, with the comparators' divider nodes |
| knee_crest.sp | the limiter's knee on a stiff carrier crest, beside the DC figure of the knee bench |
| logic_dev.sp | the calibration logic in d_cosim against a comparator stand-in |

## 4 Layout of the repository

| Path | Holds |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels above the leaves: `nartic`, `nartic_rf`, `nartic_ctl`, `nartic_demod`, `nartic_logic`, `nartic_tank` |
| `rtl/` | the calibration logic and its `d_cosim` wrapper |
| `benches/` | the ngspice benches, the reader fixture, the reference fixture and the script that runs ldo_loop; `benches/dev/` the design decks |
| `measure/` | Python measurement code (frame faults, edges, phase margin, modulation depth) |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
