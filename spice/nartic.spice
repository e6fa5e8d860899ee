* =============================================================================
* nartic.spice              NARTIC front end, top level
* =============================================================================
.include nartic_rf.spice
.include nartic_ctl.spice

.subckt nartic LA LB VRECT VDD12 VREF06 TXD RSTN CLK DOUT CALDONE VSS
XRF    LA LB VRECT VREF06 TXD ILIM IBR VSS nartic_rf
XCTL   LA LB VRECT VREF06 ILIM IBR VDD12 RSTN CLK DOUT CALDONE VSS nartic_ctl
.ends nartic
