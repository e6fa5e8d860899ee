v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_rect.sch  bootstrapped NMOS bridge and shunt limiter} 0 -260 0 0 0.4 0.4 {}
T {bridge} 0 -160 0 0 0.3 0.3 {}
T {cross-coupled pair, 1 mA peak at Vgs 1.3 V} 80 -60 0 0 0.2 0.2 {}
T {upper switches, ten times below Cb} 480 -60 0 0 0.2 0.2 {}
T {bootstrap} 0 240 0 0 0.3 0.3 {}
T {Cb about 2 pF, ten times the gate of MN3} 80 340 0 0 0.2 0.2 {}
T {refresh diodes, gate lifted by about one threshold} 480 340 0 0 0.2 0.2 {}
T {threshold reference, 0.26 uA at 2 V} 880 340 0 0 0.2 0.2 {}
T {bridge replica 1:100, source held at VRECT by the demodulator} 880 -60 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=LA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=LB}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VRECT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF06}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ILIM}
C {iopin.sym} -400 200 0 0 {name=p7 lab=IBR}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=LA}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=LB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=LB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=LA}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN3 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=LA}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=GA}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=VRECT}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN4 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=LB}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=GB}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=VRECT}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CBA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l17 lab=GA}
C {lab_pin.sym} 100 430 0 0 {name=l18 lab=LA}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CBB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l19 lab=GB}
C {lab_pin.sym} 300 430 0 0 {name=l20 lab=LB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MRA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l21 lab=VBST}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=VBST}
C {lab_pin.sym} 520 430 0 0 {name=l23 lab=GA}
C {lab_pin.sym} 520 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MRB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l25 lab=VBST}
C {lab_pin.sym} 680 400 0 0 {name=l26 lab=VBST}
C {lab_pin.sym} 720 430 0 0 {name=l27 lab=GB}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNRA l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l99 lab=LA}
C {lab_pin.sym} 880 0 0 0 {name=l100 lab=GA}
C {lab_pin.sym} 920 30 0 0 {name=l101 lab=IBR}
C {lab_pin.sym} 920 0 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MNRB l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l103 lab=LB}
C {lab_pin.sym} 1080 0 0 0 {name=l104 lab=GB}
C {lab_pin.sym} 1120 30 0 0 {name=l105 lab=IBR}
C {lab_pin.sym} 1120 0 0 0 {name=l106 lab=VSS}
T {limiter} 0 640 0 0 0.3 0.3 {}
T {antenna peak, threshold-compensated: AP sits a few tens of mV under the higher pin, VLIM supplies the limiter} 80 720 0 0 0.2 0.2 {}
T {peak switch from LA} 40 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 840 0 0 {name=MPK1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 0 {name=lm1 lab=LA}
C {lab_pin.sym} 80 840 0 0 {name=lm2 lab=GP}
C {lab_pin.sym} 120 870 0 0 {name=lm3 lab=AP}
C {lab_pin.sym} 120 840 0 0 {name=lm4 lab=AP}
T {peak switch from LB} 300 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 840 0 0 {name=MPK2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=lm5 lab=LB}
C {lab_pin.sym} 340 840 0 0 {name=lm6 lab=GP}
C {lab_pin.sym} 380 870 0 0 {name=lm7 lab=AP}
C {lab_pin.sym} 380 840 0 0 {name=lm8 lab=AP}
T {replica, one Vsg under AP} 560 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 840 0 0 {name=MPK3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=lm9 lab=AP}
C {lab_pin.sym} 600 840 0 0 {name=lm10 lab=GP}
C {lab_pin.sym} 640 870 0 0 {name=lm11 lab=GP}
C {lab_pin.sym} 640 840 0 0 {name=lm12 lab=AP}
T {4.9 Mohm, 0.5 uA replica bias} 820 890 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 880 840 0 0 {name=RGP w=0.5e-6 l=1800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 810 0 0 {name=lm13 lab=GP}
C {lab_pin.sym} 880 870 0 0 {name=lm14 lab=VSS}
T {0.34 pF hold} 1080 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 840 0 0 {name=CAP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 810 0 0 {name=lm15 lab=AP}
C {lab_pin.sym} 1140 870 0 0 {name=lm16 lab=VSS}
T {supply switch from LA} 1340 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 840 0 0 {name=MPK4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=lm17 lab=LA}
C {lab_pin.sym} 1380 840 0 0 {name=lm18 lab=GP}
C {lab_pin.sym} 1420 870 0 0 {name=lm19 lab=VLIM}
C {lab_pin.sym} 1420 840 0 0 {name=lm20 lab=VLIM}
T {supply switch from LB} 1600 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 840 0 0 {name=MPK5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 810 0 0 {name=lm21 lab=LB}
C {lab_pin.sym} 1640 840 0 0 {name=lm22 lab=GP}
C {lab_pin.sym} 1680 870 0 0 {name=lm23 lab=VLIM}
C {lab_pin.sym} 1680 840 0 0 {name=lm24 lab=VLIM}
T {3 pF: the limiter's own supply, 0.2 V under the peak} 1860 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 840 0 0 {name=CVL model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=lm25 lab=VLIM}
C {lab_pin.sym} 1920 870 0 0 {name=lm26 lab=VSS}
T {divider: TAP at VREF06 with AP at 2.85 V, the antenna peak near 3.15 V; CFF keeps the divider fast} 80 980 0 0 0.2 0.2 {}
T {3.0 Mohm} 40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 1100 0 0 {name=RD1 w=0.5e-6 l=1116e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 0 {name=lm27 lab=AP}
C {lab_pin.sym} 100 1130 0 0 {name=lm28 lab=TAPD}
T {0.66 Mohm: TAPD at VREF06 with AP at 1.8 V} 300 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 1100 0 0 {name=RD3 w=0.5e-6 l=242e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1070 0 0 {name=lm29 lab=TAPD}
C {lab_pin.sym} 360 1130 0 0 {name=lm30 lab=TAP}
T {0.98 Mohm} 560 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 620 1100 0 0 {name=RD2 w=0.5e-6 l=362e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1070 0 0 {name=lm31 lab=TAP}
C {lab_pin.sym} 620 1130 0 0 {name=lm32 lab=VSS}
T {0.1 pF} 820 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=CFF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1070 0 0 {name=lm33 lab=AP}
C {lab_pin.sym} 880 1130 0 0 {name=lm34 lab=TAP}
T {input quad, tail through RT: about 1 uA at 3 V; PBL biases the rest} 80 1240 0 0 0.2 0.2 {}
T {tail diode, reference for PBL} 40 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1360 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 0 {name=lm35 lab=VLIM}
C {lab_pin.sym} 80 1360 0 0 {name=lm36 lab=PBL}
C {lab_pin.sym} 120 1390 0 0 {name=lm37 lab=PBL}
C {lab_pin.sym} 120 1360 0 0 {name=lm38 lab=VLIM}
T {0.41 Mohm} 300 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 1360 0 0 {name=RT w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1330 0 0 {name=lm39 lab=PBL}
C {lab_pin.sym} 360 1390 0 0 {name=lm40 lab=CS}
T {pair, weak inversion} 560 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1360 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=lm41 lab=CS}
C {lab_pin.sym} 600 1360 0 0 {name=lm42 lab=TAP}
C {lab_pin.sym} 640 1390 0 0 {name=lm43 lab=NM}
C {lab_pin.sym} 640 1360 0 0 {name=lm44 lab=VLIM}
T {pair, weak inversion} 820 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1360 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1330 0 0 {name=lm45 lab=CS}
C {lab_pin.sym} 860 1360 0 0 {name=lm46 lab=VREF06}
C {lab_pin.sym} 900 1390 0 0 {name=lm47 lab=O1}
C {lab_pin.sym} 900 1360 0 0 {name=lm48 lab=VLIM}
T {timer reference, 1/41 of the tail} 1080 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1360 0 0 {name=MP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1330 0 0 {name=lm49 lab=CS}
C {lab_pin.sym} 1120 1360 0 0 {name=lm50 lab=VREF06}
C {lab_pin.sym} 1160 1390 0 0 {name=lm51 lab=TD}
C {lab_pin.sym} 1160 1360 0 0 {name=lm52 lab=VLIM}
T {timer charge below the level} 1340 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1360 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=lm53 lab=CS}
C {lab_pin.sym} 1380 1360 0 0 {name=lm54 lab=TAP}
C {lab_pin.sym} 1420 1390 0 0 {name=lm55 lab=T}
C {lab_pin.sym} 1420 1360 0 0 {name=lm56 lab=VLIM}
T {release current, grows with the error} 1600 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1360 0 0 {name=MP5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1330 0 0 {name=lm57 lab=CS}
C {lab_pin.sym} 1640 1360 0 0 {name=lm58 lab=TAP}
C {lab_pin.sym} 1680 1390 0 0 {name=lm59 lab=RD4}
C {lab_pin.sym} 1680 1360 0 0 {name=lm60 lab=VLIM}
T {mirror load} 1860 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1360 0 0 {name=MM3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=lm61 lab=NM}
C {lab_pin.sym} 1900 1360 0 0 {name=lm62 lab=NM}
C {lab_pin.sym} 1940 1390 0 0 {name=lm63 lab=VSS}
C {lab_pin.sym} 1940 1360 0 0 {name=lm64 lab=VSS}
T {mirror load} 2120 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1360 0 0 {name=MM4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1330 0 0 {name=lm65 lab=O1}
C {lab_pin.sym} 2160 1360 0 0 {name=lm66 lab=NM}
C {lab_pin.sym} 2200 1390 0 0 {name=lm67 lab=VSS}
C {lab_pin.sym} 2200 1360 0 0 {name=lm68 lab=VSS}
T {output diode: the excess current, zero at the level} 2380 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1360 0 0 {name=MOL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1330 0 0 {name=lm69 lab=O1}
C {lab_pin.sym} 2420 1360 0 0 {name=lm70 lab=O1}
C {lab_pin.sym} 2460 1390 0 0 {name=lm71 lab=VSS}
C {lab_pin.sym} 2460 1360 0 0 {name=lm72 lab=VSS}
T {fast clamp: ten times the amplifier's excess current drives the shunt gate} 80 1500 0 0 0.2 0.2 {}
T {x10 of MOL} 40 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1620 0 0 {name=MM5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1590 0 0 {name=lm73 lab=PD}
C {lab_pin.sym} 80 1620 0 0 {name=lm74 lab=O1}
C {lab_pin.sym} 120 1650 0 0 {name=lm75 lab=VSS}
C {lab_pin.sym} 120 1620 0 0 {name=lm76 lab=VSS}
T {gate mirror input, long against the supply ripple} 300 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1620 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 0 {name=lm77 lab=VLIM}
C {lab_pin.sym} 340 1620 0 0 {name=lm78 lab=PD}
C {lab_pin.sym} 380 1650 0 0 {name=lm79 lab=PD}
C {lab_pin.sym} 380 1620 0 0 {name=lm80 lab=VLIM}
T {gate mirror output} 560 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1620 0 0 {name=MPM l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=lm81 lab=VLIM}
C {lab_pin.sym} 600 1620 0 0 {name=lm82 lab=PD}
C {lab_pin.sym} 640 1650 0 0 {name=lm83 lab=SG}
C {lab_pin.sym} 640 1620 0 0 {name=lm84 lab=VLIM}
T {gate diode, 1:8900 of the shunt} 820 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1620 0 0 {name=MDG l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1590 0 0 {name=lm85 lab=SG}
C {lab_pin.sym} 860 1620 0 0 {name=lm86 lab=SG}
C {lab_pin.sym} 900 1650 0 0 {name=lm87 lab=VSS}
C {lab_pin.sym} 900 1620 0 0 {name=lm88 lab=VSS}
T {0.5 Mohm: gate pole near 0.8 MHz} 1080 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1140 1620 0 0 {name=RDG w=0.5e-6 l=184e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1590 0 0 {name=lm89 lab=SG}
C {lab_pin.sym} 1140 1650 0 0 {name=lm90 lab=VSS}
T {1 pF against the antenna coupling} 1340 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1620 0 0 {name=CSG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1590 0 0 {name=lm91 lab=SG}
C {lab_pin.sym} 1400 1650 0 0 {name=lm92 lab=VSS}
T {kick from the antenna peak, above 1.5 V/us only} 80 1760 0 0 0.2 0.2 {}
T {2 pF: 2 uA per V/us} 40 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1880 0 0 {name=CK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1850 0 0 {name=lm93 lab=VLIM}
C {lab_pin.sym} 100 1910 0 0 {name=lm94 lab=SK}
T {kick diode} 300 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1880 0 0 {name=MDK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 0 {name=lm95 lab=SK}
C {lab_pin.sym} 340 1880 0 0 {name=lm96 lab=SK}
C {lab_pin.sym} 380 1910 0 0 {name=lm97 lab=VSS}
C {lab_pin.sym} 380 1880 0 0 {name=lm98 lab=VSS}
T {absorbs the first 3 uA} 560 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1880 0 0 {name=MKT l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=lm99 lab=SK}
C {lab_pin.sym} 600 1880 0 0 {name=lm100 lab=KB}
C {lab_pin.sym} 640 1910 0 0 {name=lm101 lab=VSS}
C {lab_pin.sym} 640 1880 0 0 {name=lm102 lab=VSS}
T {one tail current} 820 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1880 0 0 {name=MKTP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1850 0 0 {name=lm103 lab=VLIM}
C {lab_pin.sym} 860 1880 0 0 {name=lm104 lab=PBL}
C {lab_pin.sym} 900 1910 0 0 {name=lm105 lab=KB}
C {lab_pin.sym} 900 1880 0 0 {name=lm106 lab=VLIM}
T {threshold reference} 1080 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1880 0 0 {name=MKTD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1850 0 0 {name=lm107 lab=KB}
C {lab_pin.sym} 1120 1880 0 0 {name=lm108 lab=KB}
C {lab_pin.sym} 1160 1910 0 0 {name=lm109 lab=VSS}
C {lab_pin.sym} 1160 1880 0 0 {name=lm110 lab=VSS}
T {x2 of the excess} 1340 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1880 0 0 {name=MKM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 0 {name=lm111 lab=KP}
C {lab_pin.sym} 1380 1880 0 0 {name=lm112 lab=SK}
C {lab_pin.sym} 1420 1910 0 0 {name=lm113 lab=VSS}
C {lab_pin.sym} 1420 1880 0 0 {name=lm114 lab=VSS}
T {kick mirror input} 1600 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1880 0 0 {name=MKPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1850 0 0 {name=lm115 lab=VLIM}
C {lab_pin.sym} 1640 1880 0 0 {name=lm116 lab=KP}
C {lab_pin.sym} 1680 1910 0 0 {name=lm117 lab=KP}
C {lab_pin.sym} 1680 1880 0 0 {name=lm118 lab=VLIM}
T {x4 into the gate} 1860 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1880 0 0 {name=MKPM l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1850 0 0 {name=lm119 lab=VLIM}
C {lab_pin.sym} 1900 1880 0 0 {name=lm120 lab=KP}
C {lab_pin.sym} 1940 1910 0 0 {name=lm121 lab=SG}
C {lab_pin.sym} 1940 1880 0 0 {name=lm122 lab=VLIM}
T {held current: SGH on CH sets most of the gate drive and does not move in a pause} 80 2020 0 0 0.2 0.2 {}
T {held drive into the gate mirror} 40 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2140 0 0 {name=MNH l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2110 0 0 {name=lm123 lab=PD}
C {lab_pin.sym} 80 2140 0 0 {name=lm124 lab=SGH}
C {lab_pin.sym} 120 2170 0 0 {name=lm125 lab=SH}
C {lab_pin.sym} 120 2140 0 0 {name=lm126 lab=VSS}
T {0.25 Mohm degeneration, 4 uA in 1 V} 300 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 2140 0 0 {name=RSH w=0.5e-6 l=92e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2110 0 0 {name=lm127 lab=SH}
C {lab_pin.sym} 360 2170 0 0 {name=lm128 lab=VSS}
T {1.9 pF hold} 560 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 2140 0 0 {name=CH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2110 0 0 {name=lm129 lab=SGH}
C {lab_pin.sym} 620 2170 0 0 {name=lm130 lab=VSS}
T {leak, about 0.5 nA} 820 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2140 0 0 {name=MLK l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2110 0 0 {name=lm131 lab=SGH}
C {lab_pin.sym} 860 2140 0 0 {name=lm132 lab=TD}
C {lab_pin.sym} 900 2170 0 0 {name=lm133 lab=VSS}
C {lab_pin.sym} 900 2140 0 0 {name=lm134 lab=VSS}
T {ratchet: charges SGH from the clamp current until the clamp idles} 80 2280 0 0 0.2 0.2 {}
T {copy of the clamp current} 40 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2400 0 0 {name=MM5C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=lm135 lab=XS}
C {lab_pin.sym} 80 2400 0 0 {name=lm136 lab=O1}
C {lab_pin.sym} 120 2430 0 0 {name=lm137 lab=VSS}
C {lab_pin.sym} 120 2400 0 0 {name=lm138 lab=VSS}
T {150 nA threshold} 300 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2400 0 0 {name=MPTH l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 0 {name=lm139 lab=VLIM}
C {lab_pin.sym} 340 2400 0 0 {name=lm140 lab=PBL}
C {lab_pin.sym} 380 2430 0 0 {name=lm141 lab=XS}
C {lab_pin.sym} 380 2400 0 0 {name=lm142 lab=VLIM}
T {excess above the threshold} 560 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2400 0 0 {name=MPX l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=lm143 lab=VLIM}
C {lab_pin.sym} 600 2400 0 0 {name=lm144 lab=XS}
C {lab_pin.sym} 640 2430 0 0 {name=lm145 lab=XS}
C {lab_pin.sym} 640 2400 0 0 {name=lm146 lab=VLIM}
T {fast ratchet, half the excess} 820 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2400 0 0 {name=MPXM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=lm147 lab=VLIM}
C {lab_pin.sym} 860 2400 0 0 {name=lm148 lab=XS}
C {lab_pin.sym} 900 2430 0 0 {name=lm149 lab=SGH}
C {lab_pin.sym} 900 2400 0 0 {name=lm150 lab=VLIM}
T {copy of MOL} 1080 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2400 0 0 {name=MM5B l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2370 0 0 {name=lm151 lab=PR}
C {lab_pin.sym} 1120 2400 0 0 {name=lm152 lab=O1}
C {lab_pin.sym} 1160 2430 0 0 {name=lm153 lab=VSS}
C {lab_pin.sym} 1160 2400 0 0 {name=lm154 lab=VSS}
T {slow ratchet input} 1340 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2400 0 0 {name=MPRD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=lm155 lab=VLIM}
C {lab_pin.sym} 1380 2400 0 0 {name=lm156 lab=PR}
C {lab_pin.sym} 1420 2430 0 0 {name=lm157 lab=PR}
C {lab_pin.sym} 1420 2400 0 0 {name=lm158 lab=VLIM}
T {slow ratchet, 1/5 of the clamp} 1600 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2400 0 0 {name=MPR l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=lm159 lab=VLIM}
C {lab_pin.sym} 1640 2400 0 0 {name=lm160 lab=PR}
C {lab_pin.sym} 1680 2430 0 0 {name=lm161 lab=RL1}
C {lab_pin.sym} 1680 2400 0 0 {name=lm162 lab=VLIM}
T {limit, 1/4 of the tail} 1860 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2400 0 0 {name=MPL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=lm163 lab=RL1}
C {lab_pin.sym} 1900 2400 0 0 {name=lm164 lab=PBL}
C {lab_pin.sym} 1940 2430 0 0 {name=lm165 lab=SGH}
C {lab_pin.sym} 1940 2400 0 0 {name=lm166 lab=VLIM}
T {hold window: T charges while the antenna sits under the level, MT2 clears it at the level} 80 2540 0 0 0.2 0.2 {}
T {reference diode} 40 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2660 0 0 {name=MTD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2630 0 0 {name=lm167 lab=TD}
C {lab_pin.sym} 80 2660 0 0 {name=lm168 lab=TD}
C {lab_pin.sym} 120 2690 0 0 {name=lm169 lab=VSS}
C {lab_pin.sym} 120 2660 0 0 {name=lm170 lab=VSS}
T {dead zone, 1.3 times the reference} 300 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2660 0 0 {name=MT1 l=2u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2630 0 0 {name=lm171 lab=T}
C {lab_pin.sym} 340 2660 0 0 {name=lm172 lab=TD}
C {lab_pin.sym} 380 2690 0 0 {name=lm173 lab=VSS}
C {lab_pin.sym} 380 2660 0 0 {name=lm174 lab=VSS}
T {clear while the clamp conducts} 560 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2660 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=lm175 lab=T}
C {lab_pin.sym} 600 2660 0 0 {name=lm176 lab=O1}
C {lab_pin.sym} 640 2690 0 0 {name=lm177 lab=VSS}
C {lab_pin.sym} 640 2660 0 0 {name=lm178 lab=VSS}
T {0.6 pF: about 12 us at full error} 820 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 2660 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 2630 0 0 {name=lm179 lab=T}
C {lab_pin.sym} 880 2690 0 0 {name=lm180 lab=VSS}
T {window comparator} 1080 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2660 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2630 0 0 {name=lm181 lab=VLIM}
C {lab_pin.sym} 1120 2660 0 0 {name=lm182 lab=T}
C {lab_pin.sym} 1160 2690 0 0 {name=lm183 lab=TB}
C {lab_pin.sym} 1160 2660 0 0 {name=lm184 lab=VLIM}
T {window comparator} 1340 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2660 0 0 {name=MI1N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=lm185 lab=TB}
C {lab_pin.sym} 1380 2660 0 0 {name=lm186 lab=T}
C {lab_pin.sym} 1420 2690 0 0 {name=lm187 lab=VSS}
C {lab_pin.sym} 1420 2660 0 0 {name=lm188 lab=VSS}
T {window expired} 1600 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2660 0 0 {name=MI2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2630 0 0 {name=lm189 lab=VLIM}
C {lab_pin.sym} 1640 2660 0 0 {name=lm190 lab=TB}
C {lab_pin.sym} 1680 2690 0 0 {name=lm191 lab=EXP}
C {lab_pin.sym} 1680 2660 0 0 {name=lm192 lab=VLIM}
T {window expired} 1860 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2660 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 0 {name=lm193 lab=EXP}
C {lab_pin.sym} 1900 2660 0 0 {name=lm194 lab=TB}
C {lab_pin.sym} 1940 2690 0 0 {name=lm195 lab=VSS}
C {lab_pin.sym} 1940 2660 0 0 {name=lm196 lab=VSS}
T {deep release: the antenna under 60% of the level clears the hold at once} 80 2800 0 0 0.2 0.2 {}
T {tail, 1/4 of the main tail} 40 2970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2920 0 0 {name=MPDT l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2890 0 0 {name=lm197 lab=VLIM}
C {lab_pin.sym} 80 2920 0 0 {name=lm198 lab=PBL}
C {lab_pin.sym} 120 2950 0 0 {name=lm199 lab=CSD}
C {lab_pin.sym} 120 2920 0 0 {name=lm200 lab=VLIM}
T {deep pair} 300 2970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2920 0 0 {name=MP6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2890 0 0 {name=lm201 lab=CSD}
C {lab_pin.sym} 340 2920 0 0 {name=lm202 lab=TAPD}
C {lab_pin.sym} 380 2950 0 0 {name=lm203 lab=DD}
C {lab_pin.sym} 380 2920 0 0 {name=lm204 lab=VLIM}
T {deep pair} 560 2970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2920 0 0 {name=MP7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2890 0 0 {name=lm205 lab=CSD}
C {lab_pin.sym} 600 2920 0 0 {name=lm206 lab=VREF06}
C {lab_pin.sym} 640 2950 0 0 {name=lm207 lab=VSS}
C {lab_pin.sym} 640 2920 0 0 {name=lm208 lab=VLIM}
T {deep current} 820 2970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2920 0 0 {name=MDD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2890 0 0 {name=lm209 lab=DD}
C {lab_pin.sym} 860 2920 0 0 {name=lm210 lab=DD}
C {lab_pin.sym} 900 2950 0 0 {name=lm211 lab=VSS}
C {lab_pin.sym} 900 2920 0 0 {name=lm212 lab=VSS}
T {x8, empties CH in about 2 us} 1080 2970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2920 0 0 {name=MDR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2890 0 0 {name=lm213 lab=SGH}
C {lab_pin.sym} 1120 2920 0 0 {name=lm214 lab=DD}
C {lab_pin.sym} 1160 2950 0 0 {name=lm215 lab=VSS}
C {lab_pin.sym} 1160 2920 0 0 {name=lm216 lab=VSS}
T {release after the window, in proportion to the error} 80 3060 0 0 0.2 0.2 {}
T {error current} 40 3230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3180 0 0 {name=MR4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3150 0 0 {name=lm217 lab=RD4}
C {lab_pin.sym} 80 3180 0 0 {name=lm218 lab=RD4}
C {lab_pin.sym} 120 3210 0 0 {name=lm219 lab=VSS}
C {lab_pin.sym} 120 3180 0 0 {name=lm220 lab=VSS}
T {release switch} 300 3230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3180 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3150 0 0 {name=lm221 lab=SGH}
C {lab_pin.sym} 340 3180 0 0 {name=lm222 lab=EXP}
C {lab_pin.sym} 380 3210 0 0 {name=lm223 lab=RR}
C {lab_pin.sym} 380 3180 0 0 {name=lm224 lab=VSS}
T {x10 of the error current} 560 3230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3180 0 0 {name=MRI l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3150 0 0 {name=lm225 lab=RR}
C {lab_pin.sym} 600 3180 0 0 {name=lm226 lab=RD4}
C {lab_pin.sym} 640 3210 0 0 {name=lm227 lab=VSS}
C {lab_pin.sym} 640 3180 0 0 {name=lm228 lab=VSS}
T {shunt 1000 um, 23 mA peak; replica 1:1000 on a filtered gate} 80 3320 0 0 0.2 0.2 {}
T {symmetric shunt} 40 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3440 0 0 {name=MSH l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3410 0 0 {name=lm229 lab=LA}
C {lab_pin.sym} 80 3440 0 0 {name=lm230 lab=SG}
C {lab_pin.sym} 120 3470 0 0 {name=lm231 lab=LB}
C {lab_pin.sym} 120 3440 0 0 {name=lm232 lab=VSS}
T {1.1 Mohm} 300 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 3440 0 0 {name=RSF w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3410 0 0 {name=lm233 lab=SG}
C {lab_pin.sym} 360 3470 0 0 {name=lm234 lab=SGF}
T {0.15 pF: removes the carrier} 560 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 3440 0 0 {name=CSF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 3410 0 0 {name=lm235 lab=SGF}
C {lab_pin.sym} 620 3470 0 0 {name=lm236 lab=VSS}
T {replica} 820 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 3440 0 0 {name=MREP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3410 0 0 {name=lm237 lab=ILIM}
C {lab_pin.sym} 860 3440 0 0 {name=lm238 lab=SGF}
C {lab_pin.sym} 900 3470 0 0 {name=lm239 lab=VSS}
C {lab_pin.sym} 900 3440 0 0 {name=lm240 lab=VSS}
T {wire loads} 80 3580 0 0 0.2 0.2 {}
T {gate run of the shunt} 40 3750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 3700 0 0 {name=CWS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 3670 0 0 {name=lm241 lab=SG}
C {lab_pin.sym} 100 3730 0 0 {name=lm242 lab=VSS}
T {peak node} 300 3750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 3700 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 3670 0 0 {name=lm243 lab=AP}
C {lab_pin.sym} 360 3730 0 0 {name=lm244 lab=VSS}
T {limiter supply run} 560 3750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 3700 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 3670 0 0 {name=lm245 lab=VLIM}
C {lab_pin.sym} 620 3730 0 0 {name=lm246 lab=VSS}
T {divider tap} 820 3750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 3700 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 3670 0 0 {name=lm247 lab=TAP}
C {lab_pin.sym} 880 3730 0 0 {name=lm248 lab=VSS}
T {deep tap} 1080 3750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 3700 0 0 {name=CWD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 3670 0 0 {name=lm249 lab=TAPD}
C {lab_pin.sym} 1140 3730 0 0 {name=lm250 lab=VSS}
