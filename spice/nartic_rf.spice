* =============================================================================
* nartic_rf.spice           antenna half: tank, rectifier core, storage, modulator
* =============================================================================
.include nartic_tank.spice

.subckt nartic_rf LA LB VRECT VREF06 TXD ILIM IBR VSS
XTANK  LA LB nartic_tank
XRECT  LA LB VRECT VREF06 ILIM IBR VSS nartic_rect
XMOD   LA LB TXD VSS nartic_mod

* storage, 118 x 8.44 pF = 0.996 nF
XCS    VRECT VSS cap_cmim w=75e-6 l=75e-6 m=118

* wire loads
XWLA   LA VSS cparasitic C=50f
XWLB   LB VSS cparasitic C=50f
XWVR   VRECT VSS cparasitic C=50f
.ends nartic_rf
