# NARTIC

NARTIC is the 13.56 MHz analog front end of a batteryless ISO/IEC 18000-3
sensor tag in IHP SG13G2. A gate cross-connected NMOS bridge with bootstrapped
upper switches rectifies the tuned tag coil onto a 1 nF storage capacitor
(VRECT, 1.5 to 3.3 V), and a shunt limiter across the antenna holds VRECT at
3.24 V in the strongest field. A beta-multiplier bias, an LDO (VDD12, 1.2 V),
a power-on reset, a clock extractor and an ASK demodulator run from VRECT.
At every power-up a successive-approximation search, written in
SystemVerilog, trims the demodulator's comparator before any data leaves the
chip.

```
 reader --k=0.05-- L2 2.0 uH --+-- LA --+------------------+------------------+
                               |        |                  |                  |
                            C_tune   nartic_rect        nartic_clkx        nartic_demod
                            68.4 pF  bridge, boot-      attenuator and     envelope, ILIM sum,
                               |     strap, limiter     Schmitt -> CLK     R1C1, R2C2, comparator,
                               +-- LB --+  | ILIM ---------------------->  trim DAC, CAL short
                                        |                                     | CMP   ^ TRIM, CAL
   TXD -> nartic_mod (LA-LB)            +-> VRECT (1 nF)                      v       |
                                            nartic_bias -> nartic_ldo -> VDD12 -> nartic_cal (SV, CLK/16)
                             VREF06 ------> limiter, LDO, POR   nartic_por -> RSTN      DOUT, CALDONE
```

## 1 Results

The table below gives each row of the specification with the figure of the
last whole sign-off run (`signoff run signoff/nartic.toml`). Every figure
comes from ngspice on the xschem schematics with estimated wire loads, since
no block is drawn yet. A row that is not met is listed in `signoff/pending`
with its reason.

RESULTS_TABLE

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

CPU_TABLE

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
