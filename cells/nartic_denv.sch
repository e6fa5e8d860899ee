v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_denv.sch          demodulator envelope and filter} -200 -560 0 0 0.3 0.3 {}
T {threshold-compensated rectifier: the replica holds G one Vsg below E, so E sits about 0.25 V below the LA peak} 0 -500 0 0 0.2 0.2 {}
T {8u/1u, leaks 100 nA back into LA in the low half cycle} 0 -460 0 0 0.2 0.2 {}
T {one NB unit, 100 nA replica bias drawn from E} 0 -140 0 0 0.2 0.2 {}
T {1 pF hold, about 40 mV ripple at 27 MHz} 560 -140 0 0 0.2 0.2 {}
T {ILIM mirror 8:1, 23 uA of ILIM lifts A by about 0.9 V at the strongest field} 800 -500 0 0 0.2 0.2 {}
T {sum on A: 0.65 of E plus ILIM copy times 0.3 Mohm; rppd keeps that product within 10% over corners} 1200 -500 0 0 0.2 0.2 {}
T {RE 0.46 Mohm, 1770 squares} 1200 -460 0 0 0.2 0.2 {}
T {RS 0.85 Mohm, 3270 squares} 1200 -140 0 0 0.2 0.2 {}
T {C1 3.3 pF: tau 1 us with RE || RS} 1400 -140 0 0 0.2 0.2 {}
T {R2 3 Mohm, 11500 squares: ten times RE || RS, so B barely loads A} 1600 -460 0 0 0.2 0.2 {}
T {C2 1.7 pF: tau 5 us} 1600 -140 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=LA}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=LB}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=ILIM}
C {iopin.sym} -200 -300 0 0 {name=p3b lab=IBR}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=VRECT}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=PB}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=NB}
C {opin.sym} -200 -160 0 0 {name=p7 lab=A}
C {opin.sym} -200 -120 0 0 {name=p8 lab=B}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -410 0 0 {name=p10 lab=LA}
C {lab_pin.sym} 60 -350 0 0 {name=p11 lab=E}
C {lab_pin.sym} 20 -380 0 0 {name=p12 lab=G}
C {lab_pin.sym} 60 -380 0 0 {name=p13 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=p14 lab=LB}
C {lab_pin.sym} 220 -350 0 0 {name=p15 lab=E}
C {lab_pin.sym} 180 -380 0 0 {name=p16 lab=G}
C {lab_pin.sym} 220 -380 0 0 {name=p17 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -380 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -410 0 0 {name=p18 lab=E}
C {lab_pin.sym} 380 -350 0 0 {name=p19 lab=G}
C {lab_pin.sym} 340 -380 0 0 {name=p20 lab=G}
C {lab_pin.sym} 380 -380 0 0 {name=p21 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=p22 lab=G}
C {lab_pin.sym} 380 -170 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 340 -200 0 0 {name=p24 lab=NB}
C {lab_pin.sym} 380 -200 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=p26 lab=E}
C {lab_pin.sym} 560 -170 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=p28 lab=G}
C {lab_pin.sym} 660 -170 0 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -380 0 0 {name=M5 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -410 0 0 {name=p30 lab=VRECT}
C {lab_pin.sym} 860 -350 0 0 {name=p31 lab=ILIM}
C {lab_pin.sym} 820 -380 0 0 {name=p32 lab=ILIM}
C {lab_pin.sym} 860 -380 0 0 {name=p33 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=M6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=p34 lab=VRECT}
C {lab_pin.sym} 1020 -350 0 0 {name=p35 lab=A}
C {lab_pin.sym} 980 -380 0 0 {name=p36 lab=ILIM}
C {lab_pin.sym} 1020 -380 0 0 {name=p37 lab=VRECT}
C {sg13g2_pr/rppd.sym} 1200 -380 0 0 {name=R1 w=0.5e-6 l=885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -410 0 0 {name=p38 lab=E}
C {lab_pin.sym} 1200 -350 0 0 {name=p39 lab=A}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R2 w=0.5e-6 l=1635e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=p40 lab=A}
C {lab_pin.sym} 1200 -170 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C3 model=cap_cmim w=47e-6 l=47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=p42 lab=A}
C {lab_pin.sym} 1400 -170 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -380 0 0 {name=R3 w=0.5e-6 l=5770e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -410 0 0 {name=p44 lab=A}
C {lab_pin.sym} 1600 -350 0 0 {name=p45 lab=B}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C4 model=cap_cmim w=33.3e-6 l=33.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=p46 lab=B}
C {lab_pin.sym} 1600 -170 0 0 {name=p47 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 -200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 -230 0 0 {name=p48 lab=ILIM}
C {lab_pin.sym} 1760 -170 0 0 {name=p49 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RBR w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=p90 lab=VRECT}
C {lab_pin.sym} 1800 -170 0 0 {name=p91 lab=IBR}
