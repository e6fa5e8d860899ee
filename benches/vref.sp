* =============================================================================
* vref.sp                   bandgap stand-in feeding VREF06 (bench fixture)
* =============================================================================
* VREF06 follows min(0.6 V, VRECT/2), as a bandgap on VRECT would, through 10 kohm.

.subckt vref VRECT VREF06
BREF  VB 0 V = min(0.6, max(V(VRECT), 0) / 2)
RREF  VB VREF06 10k
.ends vref
