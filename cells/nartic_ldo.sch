v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_ldo.sch: 1.2 V regulator, nested Miller, adaptive tail} 0 -260 0 0 0.4 0.4 {}
T {input stage: pmos pair on the 0.6 V reference, FB on the mirror diode side} 0 -200 0 0 0.25 0.25 {}
T {second stage: non-inverting, so both Miller loops close with negative sign} 0 200 0 0 0.25 0.25 {}
T {pass device, hold, divider and capacitors} 0 500 0 0 0.25 0.25 {}
T {error sense pair} 0 800 0 0 0.25 0.25 {}
T {rail low: (Ib - 1.3 Ia) boosts the tail and pulls the pass gate down} 0 1100 0 0 0.25 0.25 {}
T {rail high: (Ia - 2 Ib) boosts the tail} 0 1400 0 0 0.25 0.25 {}
T {The subtractors are offset (1.3 and 2) so that no boost current flows within about 20 mV (low) and 50 mV (high) of regulation, which keeps the small-signal loop as designed.} 0 1460 0 0 0.2 0.2 {}
T {tail, PB unit at double length, 50 nA} 40 -60 0 0 0.2 0.2 {}
T {wide pair, low Vsg: tail keeps 0.2 V at 1.5 V, ss, -40 C} 240 -60 0 0 0.2 0.2 {}
T {matches M2} 440 -60 0 0 0.2 0.2 {}
T {mirror diode, NB unit size, 25 nA at balance} 640 -60 0 0 0.2 0.2 {}
T {mirror output, drives X1} 840 -60 0 0 0.2 0.2 {}
T {X1 sets 50 nA at balance} 40 240 0 0 0.2 0.2 {}
T {pmos diode} 240 240 0 0 0.2 0.2 {}
T {mirror x2, 100 nA into X2 at balance} 440 240 0 0 0.2 0.2 {}
T {NB unit sink, pulls the pass gate low in dropout} 640 240 0 0 0.2 0.2 {}
T {pass, 40 mV dropout at 20 uA} 40 540 0 0 0.2 0.2 {}
T {holds the pass gate at VRECT until BOK} 240 540 0 0 0.2 0.2 {}
T {divider 2 x 120 um rhigh, 1.5 uA minimum load at tt} 440 540 0 0 0.2 0.2 {}
T {100 pF load, 4 x 129 um squares} 840 540 0 0 0.2 0.2 {}
T {outer Miller, 5.4 pF} 1040 540 0 0 0.2 0.2 {}
T {inner Miller across the pass device, 1.35 pF} 1240 540 0 0 0.2 0.2 {}
T {sense tail, 50 nA} 40 840 0 0 0.2 0.2 {}
T {matches the main pair} 240 840 0 0 0.2 0.2 {}
T {short diodes, speed over matching} 640 840 0 0 0.2 0.2 {}
T {4 x into the tail} 1040 1140 0 0 0.2 0.2 {}
T {4 x into the X2 sink} 1240 1140 0 0 0.2 0.2 {}
T {4 x into the tail} 1040 1440 0 0 0.2 0.2 {}
T {wire loads} 40 1740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VRECT}
C {ipin.sym} -300 40 0 0 {name=p2 lab=VREF06}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=BOK}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD12}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p8 lab=TAIL}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=VRECT}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=p12 lab=X1}
C {lab_pin.sym} 220 -30 0 0 {name=p13 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=p14 lab=VREF06}
C {lab_pin.sym} 220 0 0 0 {name=p15 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=p16 lab=D1}
C {lab_pin.sym} 420 -30 0 0 {name=p17 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=p18 lab=FB}
C {lab_pin.sym} 420 0 0 0 {name=p19 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p20 lab=D1}
C {lab_pin.sym} 620 30 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=p22 lab=D1}
C {lab_pin.sym} 620 0 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p24 lab=X1}
C {lab_pin.sym} 820 30 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=p26 lab=D1}
C {lab_pin.sym} 820 0 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p28 lab=D2}
C {lab_pin.sym} 20 330 0 0 {name=p29 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=p30 lab=X1}
C {lab_pin.sym} 20 300 0 0 {name=p31 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=p32 lab=D2}
C {lab_pin.sym} 220 270 0 0 {name=p33 lab=VRECT}
C {lab_pin.sym} 180 300 0 0 {name=p34 lab=D2}
C {lab_pin.sym} 220 300 0 0 {name=p35 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p36 lab=X2}
C {lab_pin.sym} 420 270 0 0 {name=p37 lab=VRECT}
C {lab_pin.sym} 380 300 0 0 {name=p38 lab=D2}
C {lab_pin.sym} 420 300 0 0 {name=p39 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p40 lab=X2}
C {lab_pin.sym} 620 330 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=p42 lab=NB}
C {lab_pin.sym} 620 300 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M10 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p44 lab=VDD12}
C {lab_pin.sym} 20 570 0 0 {name=p45 lab=VRECT}
C {lab_pin.sym} -20 600 0 0 {name=p46 lab=X2}
C {lab_pin.sym} 20 600 0 0 {name=p47 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=p48 lab=X2}
C {lab_pin.sym} 220 570 0 0 {name=p49 lab=VRECT}
C {lab_pin.sym} 180 600 0 0 {name=p50 lab=BOK}
C {lab_pin.sym} 220 600 0 0 {name=p51 lab=VRECT}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R1 w=0.5e-6 l=120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=p52 lab=VDD12}
C {lab_pin.sym} 400 630 0 0 {name=p53 lab=FB}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=p54 lab=FB}
C {lab_pin.sym} 600 630 0 0 {name=p55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 model=cap_cmim w=129.1e-6 l=129.1e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=p56 lab=VDD12}
C {lab_pin.sym} 800 630 0 0 {name=p57 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=p58 lab=VDD12}
C {lab_pin.sym} 1000 630 0 0 {name=p59 lab=X1}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=p60 lab=VDD12}
C {lab_pin.sym} 1200 630 0 0 {name=p61 lab=X2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M12 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=p62 lab=STAIL}
C {lab_pin.sym} 20 870 0 0 {name=p63 lab=VRECT}
C {lab_pin.sym} -20 900 0 0 {name=p64 lab=PB}
C {lab_pin.sym} 20 900 0 0 {name=p65 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=M13 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=p66 lab=DA}
C {lab_pin.sym} 220 870 0 0 {name=p67 lab=STAIL}
C {lab_pin.sym} 180 900 0 0 {name=p68 lab=VREF06}
C {lab_pin.sym} 220 900 0 0 {name=p69 lab=STAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M14 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=p70 lab=DB}
C {lab_pin.sym} 420 870 0 0 {name=p71 lab=STAIL}
C {lab_pin.sym} 380 900 0 0 {name=p72 lab=FB}
C {lab_pin.sym} 420 900 0 0 {name=p73 lab=STAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p74 lab=DA}
C {lab_pin.sym} 620 930 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=p76 lab=DA}
C {lab_pin.sym} 620 900 0 0 {name=p77 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=p78 lab=DB}
C {lab_pin.sym} 820 930 0 0 {name=p79 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=p80 lab=DB}
C {lab_pin.sym} 820 900 0 0 {name=p81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M17 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p82 lab=PA}
C {lab_pin.sym} 20 1230 0 0 {name=p83 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=p84 lab=DA}
C {lab_pin.sym} 20 1200 0 0 {name=p85 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1200 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1230 0 0 {name=p86 lab=PA}
C {lab_pin.sym} 170 1170 0 0 {name=p87 lab=VRECT}
C {lab_pin.sym} 130 1200 0 0 {name=p88 lab=PA}
C {lab_pin.sym} 170 1200 0 0 {name=p89 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=M19 l=1u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=p90 lab=U1}
C {lab_pin.sym} 320 1170 0 0 {name=p91 lab=VRECT}
C {lab_pin.sym} 280 1200 0 0 {name=p92 lab=PA}
C {lab_pin.sym} 320 1200 0 0 {name=p93 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1200 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1170 0 0 {name=p94 lab=U1}
C {lab_pin.sym} 470 1230 0 0 {name=p95 lab=VSS}
C {lab_pin.sym} 430 1200 0 0 {name=p96 lab=DB}
C {lab_pin.sym} 470 1200 0 0 {name=p97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=p98 lab=U1}
C {lab_pin.sym} 620 1170 0 0 {name=p99 lab=VRECT}
C {lab_pin.sym} 580 1200 0 0 {name=p100 lab=U1}
C {lab_pin.sym} 620 1200 0 0 {name=p101 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=M22 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=p102 lab=TAIL}
C {lab_pin.sym} 1020 1170 0 0 {name=p103 lab=VRECT}
C {lab_pin.sym} 980 1200 0 0 {name=p104 lab=U1}
C {lab_pin.sym} 1020 1200 0 0 {name=p105 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=M23 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=p106 lab=DX}
C {lab_pin.sym} 1220 1170 0 0 {name=p107 lab=VRECT}
C {lab_pin.sym} 1180 1200 0 0 {name=p108 lab=U1}
C {lab_pin.sym} 1220 1200 0 0 {name=p109 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=M24 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=p110 lab=DX}
C {lab_pin.sym} 1420 1230 0 0 {name=p111 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=p112 lab=DX}
C {lab_pin.sym} 1420 1200 0 0 {name=p113 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M25 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=p114 lab=X2}
C {lab_pin.sym} 1620 1230 0 0 {name=p115 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=p116 lab=DX}
C {lab_pin.sym} 1620 1200 0 0 {name=p117 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M26 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=p118 lab=PC}
C {lab_pin.sym} 20 1530 0 0 {name=p119 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=p120 lab=DB}
C {lab_pin.sym} 20 1500 0 0 {name=p121 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1500 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1530 0 0 {name=p122 lab=PC}
C {lab_pin.sym} 170 1470 0 0 {name=p123 lab=VRECT}
C {lab_pin.sym} 130 1500 0 0 {name=p124 lab=PC}
C {lab_pin.sym} 170 1500 0 0 {name=p125 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=M28 l=1u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=p126 lab=U2}
C {lab_pin.sym} 320 1470 0 0 {name=p127 lab=VRECT}
C {lab_pin.sym} 280 1500 0 0 {name=p128 lab=PC}
C {lab_pin.sym} 320 1500 0 0 {name=p129 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1500 0 0 {name=M29 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1470 0 0 {name=p130 lab=U2}
C {lab_pin.sym} 470 1530 0 0 {name=p131 lab=VSS}
C {lab_pin.sym} 430 1500 0 0 {name=p132 lab=DA}
C {lab_pin.sym} 470 1500 0 0 {name=p133 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=p134 lab=U2}
C {lab_pin.sym} 620 1470 0 0 {name=p135 lab=VRECT}
C {lab_pin.sym} 580 1500 0 0 {name=p136 lab=U2}
C {lab_pin.sym} 620 1500 0 0 {name=p137 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=M31 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=p138 lab=TAIL}
C {lab_pin.sym} 1020 1470 0 0 {name=p139 lab=VRECT}
C {lab_pin.sym} 980 1500 0 0 {name=p140 lab=U2}
C {lab_pin.sym} 1020 1500 0 0 {name=p141 lab=VRECT}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=p142 lab=FB}
C {lab_pin.sym} 0 1830 0 0 {name=p143 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=p144 lab=X1}
C {lab_pin.sym} 200 1830 0 0 {name=p145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=p146 lab=X2}
C {lab_pin.sym} 400 1830 0 0 {name=p147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=p148 lab=VREF06}
C {lab_pin.sym} 600 1830 0 0 {name=p149 lab=VSS}
