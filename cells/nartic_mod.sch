v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_mod.sch  load-modulation switch across the antenna} 0 -260 0 0 0.4 0.4 {}
T {switch, 25 ohm on at Vgs 1.2 V, about 1 nA off} 80 -60 0 0 0.2 0.2 {}
T {series load, 1 kohm} 280 -60 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=LA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=LB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TXD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MMOD l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=NMOD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=TXD}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=LB}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RMOD w=4e-6 l=15.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=LA}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=NMOD}
