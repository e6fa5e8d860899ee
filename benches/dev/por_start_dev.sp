* por_start_dev: one reset release on a fast rail with its comparator nodes
* =============================================================================
* por_start_dev.sp          reset release on a fast rail
* =============================================================================

* The rail follows the ask bench at 3.3 V: up to 3 V within a microsecond,
* then down by the load. VDD12 is held by a source, as in ask. The record
* holds RSTN, the three flags and the divider nodes RH and TD.
VRECT  vrect 0 pwl(0 0 0.5u 2.99 1u 3.09 12u 2.79 30u 2.70)
Bref   ref 0 V = min(0.6, max(v(vrect), 0) / 2)
Rref   ref vref 10k
Xbias  vrect pb nb bok 0 nartic_bias
Xpor   vrect vdd12 vref pb nb rstn 0 nartic_por
VDDS   vdds 0 1.2
RDDS   vdds vdd12 1k
CDD    vdd12 0 100p
Crst   rstn 0 20f
.option reltol=1e-3 vntol=1e-5 abstol=1e-11

.control
set num_threads=1
tran 5n 15u 0 5n uic
wrdata por_start_dev.dat v(rstn) v(xpor.vok) v(xpor.dok) v(xpor.fl) v(xpor.rh) v(xpor.td) v(pb) v(bok)
.endc

.end
