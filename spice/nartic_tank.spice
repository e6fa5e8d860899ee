* =============================================================================
* nartic_tank.spice         on-chip tuning capacitor of the tag coil
* =============================================================================
* 8 x 8.55 pF = 68.4 pF, with about 0.5 pF of the chip's own for 68.9 pF in all

.subckt nartic_tank LA LB
XC1 LA LB cap_cmim w=75.5e-6 l=75.5e-6
XC2 LA LB cap_cmim w=75.5e-6 l=75.5e-6
XC3 LA LB cap_cmim w=75.5e-6 l=75.5e-6
XC4 LA LB cap_cmim w=75.5e-6 l=75.5e-6
XC5 LB LA cap_cmim w=75.5e-6 l=75.5e-6
XC6 LB LA cap_cmim w=75.5e-6 l=75.5e-6
XC7 LB LA cap_cmim w=75.5e-6 l=75.5e-6
XC8 LB LA cap_cmim w=75.5e-6 l=75.5e-6
.ends nartic_tank
