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
each corner from one whole sign-off run (`signoff run signoff/nartic.toml`).
The ask figures come instead from `signoff sim` runs of the current ask bench,
whose servo was changed after that run. Every figure comes from ngspice on
the xschem schematics with estimated wire loads, since no block is drawn yet.
A row that is not met is listed in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| rectifier_efficiency | >= 50 % | 63.5 % | 69.0 % | 61.2 % | rect_eff at 2.0 V, 20 uA | met on the schematic (layout not drawn) |
| rectifier_efficiency_typical (stretch) | >= 65 % | 63.5 % | | | rect_eff | missed, stretch |
| rail_clamp | <= 3.3 V | 3.242 V | stopped | 3.261 V | rect_clamp at 4.0 V | met at tt and fast on the schematic; at slow the run stops at the field step (3.230 V before that) |
| limiter_stability | <= 20 mV | 0.8 mV | stopped | 4.2 mV | rect_clamp at 4.0 V | met at tt and fast on the schematic; at slow the run stops at the field step (1.3 mV before that) |
| regulated_rail_low | >= 1.14 V | 1.188 V | 1.187 V | 1.191 V | ldo_reg | met |
| regulated_rail_high | <= 1.26 V | 1.211 V | 1.213 V | 1.209 V | ldo_reg | met |
| regulator_phase_margin | >= 45 deg | 87.2 deg | 87.2 deg | 87.2 deg | ldo_loop, worst of 1.5 and 3.3 V | met |
| bias_startup_time | <= 5 us | 0.81 us | 0.92 us | 0.79 us | bias_start | met |
| bias_startup_idle | <= 5 nA | 0.00002 nA | 0.00001 nA | 0.008 nA | bias_start | met |
| quiescent_current | <= 12 uA | 2.99 uA | | | quiescent | met |
| comparator_offset | <= 3 mV, 20 samples | 3.50 mV | 2.04 mV | 5.36 mV | offset | missed at tt and fast; one slow sample stopped with a time step too small |
| comparator_offset_untrimmed (stretch) | <= 15 mV | 5.46 mV | 6.52 mV | 4.71 mV | offset | met, stretch |
| ready_time | <= 50 us | 45.3 us | 51.1 us | 43.8 us | frame at 0.4 V | missed at slow |
| function_typical | 0 faults | 8 | | | frame at 0.4 V | missed |
| function | 0 faults | 8 | 0 | 0 | frame at 0.4 V | missed at tt |
| ask_decode | 0 errors | 19 at 1.5 V | 4 at 1.5 V | 8 at 1.5 V, 8 at 3.3 V | ask at 1.5 / 3.3 V | missed; the 3.3 V runs at tt and slow had not finished when this was written |
| model_efficiency_agreement | <= 3 pp | | | | model_eff | model not built |
| model_inventory_frame (stretch) | 0 errors | | | | model_frame | model not built |
| logic_bench, logic_reset, logic slack and routing | | | | | logic benches and flow | not built |

The project's own rows come from the design review.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| core_stress_rectifying | <= 3.3 V | 2.97 V | 3.15 V | 3.11 V | rect_eff | met |
| core_stress_limiting | <= 3.3 V | 4.58 V | 5.01 V | 4.91 V | rect_clamp, 0.2 to 4.0 V | missed; slow is the value before the runs stopped |
| rail_clamp_any_onset | <= 3.3 V | 3.240 V | stopped | 3.243 V | rect_clamp, 0.2 to 1.5 V | met at tt and fast; at slow the runs at 0.8 and 1.5 V stop at the field step |
| vdd12_peak_frame | <= 1.32 V | 1.199 V | 1.243 V | 1.260 V | frame at 0.4 V | met |
| vdd12_peak_onset | <= 1.32 V | 1.204 V | 1.199 V | 1.221 V | onset at 4.0 V, 0 and 20 uA | met |
| core_stress_onset | <= 3.3 V | 4.50 V | 4.53 V | 4.58 V | onset at 4.0 V, 0 and 20 uA | missed |
| vdd12_peak_start | <= 1.32 V | 1.221 V | 1.248 V | 1.214 V | ldo_reg start-up ramps | met |
| reset_falling_rail | >= 1.10 V | 1.225 V | 1.218 V | 1.232 V | por_trip | met |
| reset_release_margin | >= 0 mV, 20 samples | 18.4 mV | | | release_margin | met; a mismatch row runs at tt only |

## 2 Set-up and use

Two commands do all set-up and work on a fresh machine of this kind:

| Command | Does |
|---|---|
| `make signoff` | installs the Python packages, netlists the xschem cells, builds the Verilator model of the calibration logic, and runs `signoff run signoff/nartic.toml` |
| `make test` | installs the Python packages and runs the measurement code's tests (`python3 -m pytest -q tests`) |

`bash .ci/run` does both, as CI does, and prints `signoff/pending`.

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

Each bench is a plain ngspice deck in `benches/`. The following table gives
the CPU time of one run at the typical corner, on one thread of this machine.

| Bench | Runs a sign-off | CPU time of one run at tt |
|---|---|---|
| rect_eff | 3 | 110 s |
| rect_clamp | 15 | 213 s |
| ldo_reg | 3 | 10 s |
| ldo_loop | 6 | 2 s |
| bias_start | 3 | 2 s |
| por_trip | 3 | 16 s |
| release_margin | 20 (samples at tt) | 3 s |
| offset | 60 (20 samples a corner) | 85 s |
| quiescent | 1 | 769 s |
| frame | 3 | 1959 s |
| onset | 6 | 1416 s |
| ask | 6 | 2591 s |

The times are those of the runs in one whole sign-off run, each on one
thread while eight ran together on 8 cores, so they are close to CPU time.

## 4 Layout of the repository

| Path | Holds |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels above the leaves: `nartic`, `nartic_rf`, `nartic_ctl`, `nartic_demod`, `nartic_logic`, `nartic_tank` |
| `rtl/` | the calibration logic and its `d_cosim` wrapper |
| `benches/` | the ngspice benches, the reader fixture and the reference fixture |
| `measure/` | Python measurement code (frame faults, edges, phase margin) |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
