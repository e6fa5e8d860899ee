v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_bias.sch: hv beta multiplier, start-up and flag} 0 -260 0 0 0.4 0.4 {}
T {core: 100 nA a branch, weak inversion, M4 is 8 units so R1 sets the current} 0 -200 0 0 0.25 0.25 {}
T {start-up: M5 injects into NB while RUN is low; the loop charges RUN through M6 and M5 turns fully off} 0 200 0 0 0.25 0.25 {}
T {flag: two inverters buffer RUN to BOK at VRECT level} 0 500 0 0 0.25 0.25 {}
T {PB unit mirror, 100 nA} 40 -60 0 0 0.2 0.2 {}
T {NB unit diode, 100 nA} 240 -60 0 0 0.2 0.2 {}
T {PB unit diode, 100 nA} 440 -60 0 0 0.2 0.2 {}
T {8 NB units, ln 8 sets dVgs} 640 -60 0 0 0.2 0.2 {}
T {1680 um rppd, about 6.5 Mohm: 100 nA at tt. rppd drifts less than rhigh against the PTAT term, 78 nA at slow and 146 nA at fast} 840 -60 0 0 0.2 0.2 {}
T {kick, long and narrow to limit the inrush} 40 240 0 0 0.2 0.2 {}
T {PB unit, pulls RUN to VRECT} 240 240 0 0 0.2 0.2 {}
T {Vgs = 0, holds RUN low at power-up} 440 240 0 0 0.2 0.2 {}
T {96 fF, keeps RUN low on fast ramps} 640 240 0 0 0.2 0.2 {}
T {first inverter skewed high: BOK rises only once RUN is near VRECT and the kick is off, so the mirrors are not overdriven when the LDO is released} 40 540 0 0 0.2 0.2 {}
T {wire loads} 40 840 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VRECT}
C {opin.sym} -300 40 0 0 {name=p2 lab=PB}
C {opin.sym} -300 80 0 0 {name=p3 lab=NB}
C {opin.sym} -300 120 0 0 {name=p4 lab=BOK}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p6 lab=NB}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=VRECT}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=p9 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p10 lab=NB}
C {lab_pin.sym} 220 30 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=p12 lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=p14 lab=PB}
C {lab_pin.sym} 420 -30 0 0 {name=p15 lab=VRECT}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=PB}
C {lab_pin.sym} 420 0 0 0 {name=p17 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=4u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p18 lab=PB}
C {lab_pin.sym} 620 30 0 0 {name=p19 lab=SR}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=1680e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p22 lab=SR}
C {lab_pin.sym} 800 30 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p24 lab=NB}
C {lab_pin.sym} 20 270 0 0 {name=p25 lab=VRECT}
C {lab_pin.sym} -20 300 0 0 {name=p26 lab=RUN}
C {lab_pin.sym} 20 300 0 0 {name=p27 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=p28 lab=RUN}
C {lab_pin.sym} 220 270 0 0 {name=p29 lab=VRECT}
C {lab_pin.sym} 180 300 0 0 {name=p30 lab=PB}
C {lab_pin.sym} 220 300 0 0 {name=p31 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=p32 lab=RUN}
C {lab_pin.sym} 420 330 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=p34 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=p35 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=p36 lab=RUN}
C {lab_pin.sym} 600 330 0 0 {name=p37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p38 lab=RUNB}
C {lab_pin.sym} 20 570 0 0 {name=p39 lab=VRECT}
C {lab_pin.sym} -20 600 0 0 {name=p40 lab=RUN}
C {lab_pin.sym} 20 600 0 0 {name=p41 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=p42 lab=RUNB}
C {lab_pin.sym} 220 630 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=p44 lab=RUN}
C {lab_pin.sym} 220 600 0 0 {name=p45 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p46 lab=BOK}
C {lab_pin.sym} 420 570 0 0 {name=p47 lab=VRECT}
C {lab_pin.sym} 380 600 0 0 {name=p48 lab=RUNB}
C {lab_pin.sym} 420 600 0 0 {name=p49 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p50 lab=BOK}
C {lab_pin.sym} 620 630 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=p52 lab=RUNB}
C {lab_pin.sym} 620 600 0 0 {name=p53 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=p54 lab=PB}
C {lab_pin.sym} 0 930 0 0 {name=p55 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=p56 lab=NB}
C {lab_pin.sym} 200 930 0 0 {name=p57 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=p58 lab=SR}
C {lab_pin.sym} 400 930 0 0 {name=p59 lab=VSS}
