v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_rect.sch  bootstrapped NMOS bridge and shunt limiter} 0 -260 0 0 0.4 0.4 {}
T {bridge} 0 -160 0 0 0.3 0.3 {}
T {cross-coupled pair, 5 mA peak at 0.15 V with Vgs 2 V} 80 -60 0 0 0.2 0.2 {}
T {upper switches, 95 uA into 2.9 V from a 3.2 V peak; L 0.6 for less DIBL} 480 -60 0 0 0.2 0.2 {}
T {bootstrap} 0 240 0 0 0.3 0.3 {}
T {Cb 12 pF, eleven times the gate of MN3 when on} 80 340 0 0 0.2 0.2 {}
T {refresh, GA to VLIFT while the other pin is high} 480 340 0 0 0.2 0.2 {}
T {threshold reference of the limiter hold-down MBL} 880 340 0 0 0.2 0.2 {}
T {isolated p-wells, 36 x 30 um inside a ring at VRECT} 1280 -60 0 0 0.2 0.2 {}
T {cascodes hold MRS within 3.3 V when GA is lifted} 480 140 0 0 0.2 0.2 {}
T {bleed, holds GA at its pin with no field (9 nA leakage at fast)} 880 140 0 0 0.2 0.2 {}
T {lift reference} 1680 240 0 0 0.3 0.3 {}
T {60 nA a branch at 2 V; MFR and MF alike, MDR and MDS alike} 1780 340 0 0 0.2 0.2 {}
T {MDR and MDS: MN3 density at its own L, lift 0.43 V at 2 V} 1780 600 0 0 0.2 0.2 {}
T {well switches: to the pin below VRECT less a threshold, to VRECT once GA lifts} 1680 -60 0 0 0.2 0.2 {}
T {5.4 pF, five times the well, so it follows the pin between the switches} 2480 -100 0 0 0.2 0.2 {}
T {limiter} 0 640 0 0 0.3 0.3 {}
T {divider, 3.23 V against VREF06; Cff adds a zero near 70 kHz} 80 740 0 0 0.2 0.2 {}
T {error amplifier, resistor tail so it needs no bias (0.2 uA at 2 V)} 480 740 0 0 0.2 0.2 {}
T {current gain into the shunt gate} 80 1140 0 0 0.2 0.2 {}
T {kick, 1.35 pF: 1.4 uA per V/us into MDG} 880 1140 0 0 0.2 0.2 {}
T {hold-down, about 1 uA, against gate pumping by the antenna} 1280 1140 0 0 0.2 0.2 {}
T {replica 1:100 in the switch p-well, source at IBR} 880 -60 0 0 0.2 0.2 {}
T {shunt 1000 um, 23 mA peak at Vgs 1 V; replica 1:1000} 80 1540 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=LA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=LB}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VRECT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF06}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ILIM}
C {iopin.sym} -400 200 0 0 {name=p7 lab=IBR}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=LA}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=LB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=LB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=LA}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN3 l=0.6u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=LA}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=GA}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=VRECT}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=PWA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN4 l=0.6u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=LB}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=GB}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=VRECT}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=PWB}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CBA model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l17 lab=GA}
C {lab_pin.sym} 100 430 0 0 {name=l18 lab=LA}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CBB model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l19 lab=GB}
C {lab_pin.sym} 300 430 0 0 {name=l20 lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MRSA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l21 lab=KA}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=LB}
C {lab_pin.sym} 520 430 0 0 {name=l23 lab=VLIFT}
C {lab_pin.sym} 520 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MRSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l25 lab=KB}
C {lab_pin.sym} 680 400 0 0 {name=l26 lab=LA}
C {lab_pin.sym} 720 430 0 0 {name=l27 lab=VLIFT}
C {lab_pin.sym} 720 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=RB w=0.5e-6 l=2000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l29 lab=VRECT}
C {lab_pin.sym} 900 430 0 0 {name=l30 lab=VBST}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l31 lab=VBST}
C {lab_pin.sym} 1080 400 0 0 {name=l32 lab=VBST}
C {lab_pin.sym} 1120 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CWA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l35 lab=GA}
C {lab_pin.sym} 1300 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l37 lab=GB}
C {lab_pin.sym} 1400 430 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 800 0 0 {name=RD1 w=0.5e-6 l=2721e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=l39 lab=VRECT}
C {lab_pin.sym} 100 830 0 0 {name=l40 lab=VDIV}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=RD2 w=0.5e-6 l=650e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l41 lab=VDIV}
C {lab_pin.sym} 200 830 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CFF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l43 lab=VRECT}
C {lab_pin.sym} 300 830 0 0 {name=l44 lab=VDIV}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=RT w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l45 lab=VRECT}
C {lab_pin.sym} 500 830 0 0 {name=l46 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l47 lab=NM}
C {lab_pin.sym} 680 800 0 0 {name=l48 lab=VDIV}
C {lab_pin.sym} 720 770 0 0 {name=l49 lab=CS}
C {lab_pin.sym} 720 800 0 0 {name=l50 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l51 lab=O1}
C {lab_pin.sym} 880 800 0 0 {name=l52 lab=VREF06}
C {lab_pin.sym} 920 770 0 0 {name=l53 lab=CS}
C {lab_pin.sym} 920 800 0 0 {name=l54 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=MM3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l55 lab=NM}
C {lab_pin.sym} 680 1000 0 0 {name=l56 lab=NM}
C {lab_pin.sym} 720 1030 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 720 1000 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MM4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l59 lab=O1}
C {lab_pin.sym} 880 1000 0 0 {name=l60 lab=NM}
C {lab_pin.sym} 920 1030 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 1000 0 0 {name=RO1 w=0.5e-6 l=500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 0 0 {name=l63 lab=O1}
C {lab_pin.sym} 1100 1030 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=MM5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 80 1200 0 0 {name=l66 lab=O1}
C {lab_pin.sym} 120 1230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 1200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 280 1200 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 320 1170 0 0 {name=l71 lab=VRECT}
C {lab_pin.sym} 320 1200 0 0 {name=l72 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=MPM l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l73 lab=SG}
C {lab_pin.sym} 480 1200 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 520 1170 0 0 {name=l75 lab=VRECT}
C {lab_pin.sym} 520 1200 0 0 {name=l76 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MDG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l77 lab=SG}
C {lab_pin.sym} 680 1200 0 0 {name=l78 lab=SG}
C {lab_pin.sym} 720 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 720 1200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CK model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l81 lab=VRECT}
C {lab_pin.sym} 900 1230 0 0 {name=l82 lab=SG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1300 0 0 {name=MBL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l95 lab=SG}
C {lab_pin.sym} 1280 1300 0 0 {name=l96 lab=VBST}
C {lab_pin.sym} 1320 1330 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1320 1300 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=CWS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l83 lab=SG}
C {lab_pin.sym} 1100 1230 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CWD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l85 lab=VDIV}
C {lab_pin.sym} 1200 1230 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1600 0 0 {name=MSH l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l87 lab=LA}
C {lab_pin.sym} 80 1600 0 0 {name=l88 lab=SG}
C {lab_pin.sym} 120 1630 0 0 {name=l89 lab=LB}
C {lab_pin.sym} 120 1600 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MREP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l91 lab=ILIM}
C {lab_pin.sym} 280 1600 0 0 {name=l92 lab=SG}
C {lab_pin.sym} 320 1630 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNRA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l99 lab=LA}
C {lab_pin.sym} 880 0 0 0 {name=l100 lab=GA}
C {lab_pin.sym} 920 30 0 0 {name=l101 lab=IBR}
C {lab_pin.sym} 920 0 0 0 {name=l102 lab=PWA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MNRB l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l103 lab=LB}
C {lab_pin.sym} 1080 0 0 0 {name=l104 lab=GB}
C {lab_pin.sym} 1120 30 0 0 {name=l105 lab=IBR}
C {lab_pin.sym} 1120 0 0 0 {name=l106 lab=PWB}
C {sg13g2_pr/isolbox.sym} 1300 0 0 0 {name=ISA model=isolbox l=38u w=32u spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 0 {name=l200 lab=PWA}
C {lab_pin.sym} 1300 0 0 0 {name=l201 lab=VRECT}
C {lab_pin.sym} 1300 60 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/isolbox.sym} 1500 0 0 0 {name=ISB model=isolbox l=38u w=32u spiceprefix=X}
C {lab_pin.sym} 1500 -60 0 0 {name=l203 lab=PWB}
C {lab_pin.sym} 1500 0 0 0 {name=l204 lab=VRECT}
C {lab_pin.sym} 1500 60 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MRCA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l206 lab=GA}
C {lab_pin.sym} 480 200 0 0 {name=l207 lab=VRECT}
C {lab_pin.sym} 520 230 0 0 {name=l208 lab=KA}
C {lab_pin.sym} 520 200 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MRCB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l210 lab=GB}
C {lab_pin.sym} 680 200 0 0 {name=l211 lab=VRECT}
C {lab_pin.sym} 720 230 0 0 {name=l212 lab=KB}
C {lab_pin.sym} 720 200 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=RL w=0.5e-6 l=4000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l214 lab=VRECT}
C {lab_pin.sym} 1800 430 0 0 {name=l215 lab=VLG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MFR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l216 lab=VLG}
C {lab_pin.sym} 1980 400 0 0 {name=l217 lab=VLG}
C {lab_pin.sym} 2020 430 0 0 {name=l218 lab=VLR}
C {lab_pin.sym} 2020 400 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l220 lab=VRECT}
C {lab_pin.sym} 2180 400 0 0 {name=l221 lab=VLG}
C {lab_pin.sym} 2220 430 0 0 {name=l222 lab=VLIFT}
C {lab_pin.sym} 2220 400 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l224 lab=VLG}
C {lab_pin.sym} 2400 430 0 0 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 540 0 0 {name=MDR l=0.6u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l226 lab=VLR}
C {lab_pin.sym} 1980 540 0 0 {name=l227 lab=VLR}
C {lab_pin.sym} 2020 570 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 2020 540 0 0 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 540 0 0 {name=MDS l=0.6u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l230 lab=VLIFT}
C {lab_pin.sym} 2180 540 0 0 {name=l231 lab=VLIFT}
C {lab_pin.sym} 2220 570 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 2220 540 0 0 {name=l233 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 540 0 0 {name=CL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 510 0 0 {name=l234 lab=VLIFT}
C {lab_pin.sym} 2400 570 0 0 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MSA1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l300 lab=PWA}
C {lab_pin.sym} 1680 0 0 0 {name=l301 lab=VRECT}
C {lab_pin.sym} 1720 30 0 0 {name=l302 lab=LA}
C {lab_pin.sym} 1720 0 0 0 {name=l303 lab=PWA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=MSA2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l304 lab=PWA}
C {lab_pin.sym} 1880 0 0 0 {name=l305 lab=GA}
C {lab_pin.sym} 1920 30 0 0 {name=l306 lab=VRECT}
C {lab_pin.sym} 1920 0 0 0 {name=l307 lab=PWA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MSB1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l308 lab=PWB}
C {lab_pin.sym} 2080 0 0 0 {name=l309 lab=VRECT}
C {lab_pin.sym} 2120 30 0 0 {name=l310 lab=LB}
C {lab_pin.sym} 2120 0 0 0 {name=l311 lab=PWB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MSB2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l312 lab=PWB}
C {lab_pin.sym} 2280 0 0 0 {name=l313 lab=GB}
C {lab_pin.sym} 2320 30 0 0 {name=l314 lab=VRECT}
C {lab_pin.sym} 2320 0 0 0 {name=l315 lab=PWB}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CPA model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l316 lab=PWA}
C {lab_pin.sym} 2500 30 0 0 {name=l317 lab=LA}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CPB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l318 lab=PWB}
C {lab_pin.sym} 2700 30 0 0 {name=l319 lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MBA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l350 lab=GA}
C {lab_pin.sym} 880 200 0 0 {name=l351 lab=LA}
C {lab_pin.sym} 920 230 0 0 {name=l352 lab=LA}
C {lab_pin.sym} 920 200 0 0 {name=l353 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MBB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l354 lab=GB}
C {lab_pin.sym} 1080 200 0 0 {name=l355 lab=LB}
C {lab_pin.sym} 1120 230 0 0 {name=l356 lab=LB}
C {lab_pin.sym} 1120 200 0 0 {name=l357 lab=VSS}
