* =============================================================================
* reader.sp                 coupled-coil reader and tag coil (bench fixture)
* =============================================================================
* The reader drives L1 (1.0 uH, Q 20, series-tuned) from 50 ohm, coupled with
* k = 0.05 to the tag coil L2 (2.0 uH, 5.68 ohm). vind is the open-circuit EMF
* of L2 in V peak, and ENV (0 to 1 V) scales the carrier.

.subckt reader LA LB ENV params: vind=0.4
.param fc    = 13.56e6
.param wc    = {2*3.14159265*fc}
.param lrd   = 1u
.param ltag  = 2u
.param kc    = 0.05
.param rrd   = {wc*lrd/20}
.param crd   = {1/(wc*wc*lrd)}
.param mut   = {kc*sqrt(lrd*ltag)}
.param vsrc  = {vind*(50+rrd)/(wc*mut)}

* source
BSRC  RD 0 V = {vsrc} * V(ENV) * sin({wc} * time)
RSRC  RD R1 50
RL1   R1 R2 {rrd}
CL1   R2 R3 {crd}
LRD   R3 0 {lrd}

* tag coil
LTAG  LA LX {ltag}
RTAG  LX LB 5.68
KRT   LRD LTAG {kc}
.ends reader
