v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_denv.sch          demodulator envelope, replica input and filter} -200 -600 0 0 0.3 0.3 {}
T {threshold-compensated rectifier: M3 holds G one Vsg below E, so E sits about 0.25 V below the antenna peak} 0 -500 0 0 0.2 0.2 {}
T {8u/1u; n-wells on E, so no junction rectifies from the antenna pins into VRECT} 0 -460 0 0 0.2 0.2 {}
T {one NB unit, 100 nA replica bias drawn from E} 0 -140 0 0 0.2 0.2 {}
T {1 pF hold, about 40 mV ripple at 27 MHz} 560 -140 0 0 0.2 0.2 {}
T {ILIM termination: the held shunt leaves ILIM flat through a pause, so its replica no longer feeds A} 840 -540 0 0 0.2 0.2 {}
T {bridge replica input: M6 sits one matched Vsg below VRECT on 25 nA (M7, a quarter NB unit); common gate M8 is 8 x M6, so IBR meets VRECT near 0.2 uA and stays within 41 mV of it from 0.05 to 0.6 uA at 27 C; its n-well is on IBR to match M6} 1000 -500 0 0 0.2 0.2 {}
T {C3 1.1 pF to VRECT: M8 passes the average of the carrier pulses} 1160 -140 0 0 0.2 0.2 {}
T {divider 0.4 of E, 0.4 Mohm Thevenin: R1 1.0 Mohm, R2 0.67 Mohm rppd} 1400 -460 0 0 0.2 0.2 {}
T {R3 1.1 Mohm: the replica current sees 1.5 Mohm to VSS, 0.3 V on A at 0.2 uA} 1560 -420 0 0 0.2 0.2 {}
T {C4 0.22 pF: with the own capacitance of R3 and R4, tau 1.9 us} 1560 -140 0 0 0.2 0.2 {}
T {R4 7.5 Mohm, five times the source of A, so B loads A by a sixth} 1760 -460 0 0 0.2 0.2 {}
T {C5 0.67 pF: tau2 about 10 us with the own 0.7 pF of R4. The replica current recovers within a pause at 105 C, and B must not follow that notch} 1760 -140 0 0 0.2 0.2 {}
T {wire loads} 1920 -140 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=LA}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=LB}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=ILIM}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=IBR}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=VRECT}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=PB}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=NB}
C {opin.sym} -200 -120 0 0 {name=p8 lab=A}
C {opin.sym} -200 -80 0 0 {name=p9 lab=B}
C {iopin.sym} -200 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -410 0 0 {name=l11 lab=LA}
C {lab_pin.sym} 60 -350 0 0 {name=l12 lab=E}
C {lab_pin.sym} 20 -380 0 0 {name=l13 lab=G}
C {lab_pin.sym} 60 -380 0 0 {name=l14 lab=E}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=l15 lab=LB}
C {lab_pin.sym} 220 -350 0 0 {name=l16 lab=E}
C {lab_pin.sym} 180 -380 0 0 {name=l17 lab=G}
C {lab_pin.sym} 220 -380 0 0 {name=l18 lab=E}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -380 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -410 0 0 {name=l19 lab=E}
C {lab_pin.sym} 380 -350 0 0 {name=l20 lab=G}
C {lab_pin.sym} 340 -380 0 0 {name=l21 lab=G}
C {lab_pin.sym} 380 -380 0 0 {name=l22 lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l23 lab=G}
C {lab_pin.sym} 380 -170 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 340 -200 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=l27 lab=E}
C {lab_pin.sym} 560 -170 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l29 lab=G}
C {lab_pin.sym} 660 -170 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -380 0 0 {name=M5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -410 0 0 {name=l31 lab=VRECT}
C {lab_pin.sym} 860 -350 0 0 {name=l32 lab=ILIM}
C {lab_pin.sym} 820 -380 0 0 {name=l33 lab=ILIM}
C {lab_pin.sym} 860 -380 0 0 {name=l34 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=l35 lab=VRECT}
C {lab_pin.sym} 1020 -350 0 0 {name=l36 lab=VG}
C {lab_pin.sym} 980 -380 0 0 {name=l37 lab=VG}
C {lab_pin.sym} 1020 -380 0 0 {name=l38 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=M7 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=VG}
C {lab_pin.sym} 1020 -170 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 1020 -200 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -380 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -410 0 0 {name=l43 lab=IBR}
C {lab_pin.sym} 1180 -350 0 0 {name=l44 lab=A}
C {lab_pin.sym} 1140 -380 0 0 {name=l45 lab=VG}
C {lab_pin.sym} 1180 -380 0 0 {name=l46 lab=IBR}
C {sg13g2_pr/cap_cmim.sym} 1160 -200 0 0 {name=C3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 0 {name=l47 lab=VRECT}
C {lab_pin.sym} 1160 -170 0 0 {name=l48 lab=IBR}
C {sg13g2_pr/rppd.sym} 1400 -380 0 0 {name=R1 w=0.5e-6 l=1923e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -410 0 0 {name=l49 lab=E}
C {lab_pin.sym} 1400 -350 0 0 {name=l50 lab=AE}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=R2 w=0.5e-6 l=1283e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l51 lab=AE}
C {lab_pin.sym} 1400 -170 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 -380 0 0 {name=R3 w=0.5e-6 l=2115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -410 0 0 {name=l53 lab=AE}
C {lab_pin.sym} 1560 -350 0 0 {name=l54 lab=A}
C {sg13g2_pr/cap_cmim.sym} 1560 -200 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 0 {name=l55 lab=A}
C {lab_pin.sym} 1560 -170 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1760 -380 0 0 {name=R4 w=0.5e-6 l=14423e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -410 0 0 {name=l57 lab=A}
C {lab_pin.sym} 1760 -350 0 0 {name=l58 lab=B}
C {sg13g2_pr/cap_cmim.sym} 1760 -200 0 0 {name=C5 model=cap_cmim w=21.1e-6 l=21.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -230 0 0 {name=l59 lab=B}
C {lab_pin.sym} 1760 -170 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 -200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l61 lab=VG}
C {lab_pin.sym} 1920 -170 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l63 lab=A}
C {lab_pin.sym} 2000 -170 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 -200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 -230 0 0 {name=l65 lab=B}
C {lab_pin.sym} 2080 -170 0 0 {name=l66 lab=VSS}
