v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_clkx.sch          carrier clock extractor} -200 -500 0 0 0.3 0.3 {}
T {attenuator 0.8, 1 Mohm: keeps the weak-field swing above the ss threshold and the gate at 2.7 V at LA 3.4 V} -200 -440 0 0 0.2 0.2 {}
T {199 kohm, 146 squares} 60 -370 0 0 0.2 0.2 {}
T {800 kohm, 588 squares} 60 -170 0 0 0.2 0.2 {}
T {60 fF, compensates the divider against the 15 fF on D} 200 -370 0 0 0.2 0.2 {}
T {hv input pair, NMOS strong so the rising threshold stays below 1 V of LA at ss} 400 -440 0 0 0.2 0.2 {}
T {keepers, long and narrow: set the hysteresis} 700 -440 0 0 0.2 0.2 {}
T {output stage into 20 fF} 1000 -440 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=LA}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=VDD12}
C {opin.sym} -200 -180 0 0 {name=p3 lab=CLK}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 40 -300 0 0 {name=R1 w=0.5e-6 l=73e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -330 0 0 {name=p5 lab=LA}
C {lab_pin.sym} 40 -270 0 0 {name=p6 lab=D}
C {sg13g2_pr/rhigh.sym} 40 -100 0 0 {name=R2 w=0.5e-6 l=294e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -130 0 0 {name=p7 lab=D}
C {lab_pin.sym} 40 -70 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=p9 lab=LA}
C {lab_pin.sym} 200 -270 0 0 {name=p10 lab=D}
C {sg13g2_pr/cap_cpara.sym} 200 -100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=p11 lab=D}
C {lab_pin.sym} 200 -70 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=p13 lab=VDD12}
C {lab_pin.sym} 440 -270 0 0 {name=p14 lab=O}
C {lab_pin.sym} 400 -300 0 0 {name=p15 lab=D}
C {lab_pin.sym} 440 -300 0 0 {name=p16 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=p17 lab=O}
C {lab_pin.sym} 440 -70 0 0 {name=p18 lab=VSS}
C {lab_pin.sym} 400 -100 0 0 {name=p19 lab=D}
C {lab_pin.sym} 440 -100 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 0 {name=p21 lab=VDD12}
C {lab_pin.sym} 740 -270 0 0 {name=p22 lab=O}
C {lab_pin.sym} 700 -300 0 0 {name=p23 lab=OB}
C {lab_pin.sym} 740 -300 0 0 {name=p24 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -100 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=p25 lab=O}
C {lab_pin.sym} 740 -70 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} 700 -100 0 0 {name=p27 lab=OB}
C {lab_pin.sym} 740 -100 0 0 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=p29 lab=VDD12}
C {lab_pin.sym} 900 -270 0 0 {name=p30 lab=OB}
C {lab_pin.sym} 860 -300 0 0 {name=p31 lab=O}
C {lab_pin.sym} 900 -300 0 0 {name=p32 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=p33 lab=OB}
C {lab_pin.sym} 900 -70 0 0 {name=p34 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=p35 lab=O}
C {lab_pin.sym} 900 -100 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 0 {name=p37 lab=VDD12}
C {lab_pin.sym} 1060 -270 0 0 {name=p38 lab=CLK}
C {lab_pin.sym} 1020 -300 0 0 {name=p39 lab=O}
C {lab_pin.sym} 1060 -300 0 0 {name=p40 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=p41 lab=CLK}
C {lab_pin.sym} 1060 -70 0 0 {name=p42 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=p43 lab=O}
C {lab_pin.sym} 1060 -100 0 0 {name=p44 lab=VSS}
