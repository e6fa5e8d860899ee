v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_dbuf.sch          logic output buffer on VDD12} -200 -300 0 0 0.3 0.3 {}
T {input stage, minimum width: only the second stage loads it} -60 -230 0 0 0.2 0.2 {}
T {output stage, 2:1 P/N for equal edges, about 0.1 ns into 20 fF plus a few gates} 240 -230 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 560 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDD12}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=p5 lab=VDD12}
C {lab_pin.sym} 20 -70 0 0 {name=p6 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=p7 lab=IN}
C {lab_pin.sym} 20 -100 0 0 {name=p8 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p9 lab=MID}
C {lab_pin.sym} 20 130 0 0 {name=p10 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=p11 lab=IN}
C {lab_pin.sym} 20 100 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=p13 lab=VDD12}
C {lab_pin.sym} 320 -70 0 0 {name=p14 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=p15 lab=MID}
C {lab_pin.sym} 320 -100 0 0 {name=p16 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=p17 lab=OUT}
C {lab_pin.sym} 320 130 0 0 {name=p18 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=p19 lab=MID}
C {lab_pin.sym} 320 100 0 0 {name=p20 lab=VSS}
