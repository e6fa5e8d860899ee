* =============================================================================
* nartic_demod.spice        ASK demodulator: envelope, filter, comparator
* =============================================================================

.subckt nartic_demod LA LB ILIM IBR VRECT VDD12 PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP VSS

* envelope, bridge replica sum, R1C1 to A, R2C2 to B
XENV  LA LB ILIM IBR VRECT PB NB A B VSS                        nartic_denv

* hysteresis comparator, trim DAC, CAL short
XCMP  VRECT VDD12 A B PB NB CAL TRIM0 TRIM1 TRIM2 TRIM3 CMP VSS  nartic_dcmp

* replica run from the rectifier core
XWIBR IBR VSS cparasitic C=20f

.ends nartic_demod
