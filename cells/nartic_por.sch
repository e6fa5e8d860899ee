v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_por.sch: power-on reset on VRECT and VDD12} 0 -260 0 0 0.4 0.4 {}
T {dividers: the comparators work at 0.3 V against VREF06 / 2, so the input pairs keep their tail down to VRECT = 1.0 V at ss, -40 C} 0 -200 0 0 0.25 0.25 {}
T {VRECT comparator: 1.40 V rising, 1.25 V falling through the shorted top segment} 0 200 0 0 0.25 0.25 {}
T {VDD12 comparator: 1.155 V rising, 1.10 V falling once reset is released} 0 500 0 0 0.25 0.25 {}
T {VDD12 floor near 0.9 V, and RSTN = VOK and DOK and FL on VDD12} 0 800 0 0 0.25 0.25 {}
T {A comparator without bias current reads as a failure: OV and OD are pulled up by the PB load and by a leaking pmos.} 0 1060 0 0 0.2 0.2 {}
T {VREF06 / 2, 2 x 5 Mohm} 40 -60 0 0 0.2 0.2 {}
T {3:19:6 of 185 um, 16.8 Mohm, 0.12 uA at 2.0 V} 440 -60 0 0 0.2 0.2 {}
T {shorts R3 when VRECT is good} 1040 -60 0 0 0.2 0.2 {}
T {161:2569:58.5:899.5 um, 12 Mohm, 0.1 uA} 1240 -60 0 0 0.2 0.2 {}
T {shorts R6 once reset is released} 1840 -60 0 0 0.2 0.2 {}
T {TU, upper edge at 1.23 V before the release} 2040 -60 0 0 0.2 0.2 {}
T {tail, PB unit at double length, 50 nA} 40 240 0 0 0.2 0.2 {}
T {wide pair, low Vsg} 240 240 0 0 0.2 0.2 {}
T {NB size mirror} 640 240 0 0 0.2 0.2 {}
T {second stage, 25 nA load} 1040 240 0 0 0.2 0.2 {}
T {leak, default fail} 1440 240 0 0 0.2 0.2 {}
T {minimum inverters} 1640 240 0 0 0.2 0.2 {}
T {long pmos against 50 nA: trips at 0.90 V tt, 0.91 V ss, 0.96 V ff} 40 840 0 0 0.2 0.2 {}
T {NAND3 and inverter on VDD12, hv gates take VRECT-level inputs} 440 840 0 0 0.2 0.2 {}
T {restarts the timer while VRECT is low, after a release} 2040 840 0 0 0.2 0.2 {}
T {restarts the timer while VDD12 is above TU} 2240 840 0 0 0.2 0.2 {}
T {before the release only} 2440 840 0 0 0.2 0.2 {}
T {while VDD12 reads valid} 2640 840 0 0 0.2 0.2 {}
T {1.9 pF on FL: release 5 to 10 us after VDD12 arrives, once the dividers have settled from the kick of the tails at start-up (reset fell again 1 to 4 us after its first release)} 140 980 0 0 0.2 0.2 {}
T {VDD12 comparator: pair and mirror at four times the area of the VRECT one, because its release must stay under the regulated rail in every mismatch sample} 240 540 0 0 0.2 0.2 {}
T {wire loads} 40 1140 0 0 0.2 0.2 {}
T {VDD12 upper edge: 1.23 V, as the VDD12 comparator with RH and TU exchanged} 0 1360 0 0 0.25 0.25 {}
T {tail, PB unit at double length, 50 nA} 40 1440 0 0 0.2 0.2 {}
T {pair as in the VDD12 comparator} 240 1440 0 0 0.2 0.2 {}
T {mirror as in the VDD12 comparator} 640 1440 0 0 0.2 0.2 {}
T {second stage, 25 nA load} 1040 1440 0 0 0.2 0.2 {}
T {leak, default over} 1440 1440 0 0 0.2 0.2 {}
T {Until reset is released, VDD12 above the upper edge empties FL while the VDD12 comparator reads valid (a starved pair reads over at start-up), so reset is released only after VDD12 has stayed inside its band for the 5 to 10 us of FL. After a gap in the field the regulator overshoots to about 1.3 V as the rail returns, and this holds reset until it has settled. The 1.10 V falling edge applies only after the release, so a dip before it also holds reset.} 0 1640 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VRECT}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VDD12}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VREF06}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NB}
C {opin.sym} -300 200 0 0 {name=p6 lab=RSTN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=1543e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p8 lab=VREF06}
C {lab_pin.sym} 0 30 0 0 {name=p9 lab=RH}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=1543e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=p10 lab=RH}
C {lab_pin.sym} 200 30 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=555e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=p12 lab=VRECT}
C {lab_pin.sym} 400 30 0 0 {name=p13 lab=RA}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R4 w=0.5e-6 l=3515e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p14 lab=RA}
C {lab_pin.sym} 600 30 0 0 {name=p15 lab=TV}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R5 w=0.5e-6 l=1110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p16 lab=TV}
C {lab_pin.sym} 800 30 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=p18 lab=RA}
C {lab_pin.sym} 1020 -30 0 0 {name=p19 lab=VRECT}
C {lab_pin.sym} 980 0 0 0 {name=p20 lab=VOKB}
C {lab_pin.sym} 1020 0 0 0 {name=p21 lab=VRECT}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R6 w=0.5e-6 l=161e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p22 lab=VDD12}
C {lab_pin.sym} 1200 30 0 0 {name=p23 lab=RB}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R7 w=0.5e-6 l=2569e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=p24 lab=RB}
C {lab_pin.sym} 1400 30 0 0 {name=p25 lab=TD}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R8 w=0.5e-6 l=58.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p26 lab=TD}
C {lab_pin.sym} 1600 30 0 0 {name=p27 lab=TU}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R9 w=0.5e-6 l=899.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=p300 lab=TU}
C {lab_pin.sym} 2000 30 0 0 {name=p301 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=p28 lab=RB}
C {lab_pin.sym} 1820 -30 0 0 {name=p29 lab=VDD12}
C {lab_pin.sym} 1780 0 0 0 {name=p30 lab=RB1}
C {lab_pin.sym} 1820 0 0 0 {name=p31 lab=VDD12}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p32 lab=CT1}
C {lab_pin.sym} 20 270 0 0 {name=p33 lab=VRECT}
C {lab_pin.sym} -20 300 0 0 {name=p34 lab=PB}
C {lab_pin.sym} 20 300 0 0 {name=p35 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=p36 lab=DV}
C {lab_pin.sym} 220 270 0 0 {name=p37 lab=CT1}
C {lab_pin.sym} 180 300 0 0 {name=p38 lab=TV}
C {lab_pin.sym} 220 300 0 0 {name=p39 lab=CT1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p40 lab=XV}
C {lab_pin.sym} 420 270 0 0 {name=p41 lab=CT1}
C {lab_pin.sym} 380 300 0 0 {name=p42 lab=RH}
C {lab_pin.sym} 420 300 0 0 {name=p43 lab=CT1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p44 lab=DV}
C {lab_pin.sym} 620 330 0 0 {name=p45 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=p46 lab=DV}
C {lab_pin.sym} 620 300 0 0 {name=p47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p48 lab=XV}
C {lab_pin.sym} 820 330 0 0 {name=p49 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=p50 lab=DV}
C {lab_pin.sym} 820 300 0 0 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p52 lab=OV}
C {lab_pin.sym} 1020 330 0 0 {name=p53 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=p54 lab=XV}
C {lab_pin.sym} 1020 300 0 0 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M9 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=p56 lab=OV}
C {lab_pin.sym} 1220 270 0 0 {name=p57 lab=VRECT}
C {lab_pin.sym} 1180 300 0 0 {name=p58 lab=PB}
C {lab_pin.sym} 1220 300 0 0 {name=p59 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=p60 lab=OV}
C {lab_pin.sym} 1420 270 0 0 {name=p61 lab=VRECT}
C {lab_pin.sym} 1380 300 0 0 {name=p62 lab=VRECT}
C {lab_pin.sym} 1420 300 0 0 {name=p63 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=p64 lab=VOK}
C {lab_pin.sym} 1620 270 0 0 {name=p65 lab=VRECT}
C {lab_pin.sym} 1580 300 0 0 {name=p66 lab=OV}
C {lab_pin.sym} 1620 300 0 0 {name=p67 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=p68 lab=VOK}
C {lab_pin.sym} 1820 330 0 0 {name=p69 lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=p70 lab=OV}
C {lab_pin.sym} 1820 300 0 0 {name=p71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=p72 lab=VOKB}
C {lab_pin.sym} 2020 270 0 0 {name=p73 lab=VRECT}
C {lab_pin.sym} 1980 300 0 0 {name=p74 lab=VOK}
C {lab_pin.sym} 2020 300 0 0 {name=p75 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=p76 lab=VOKB}
C {lab_pin.sym} 2220 330 0 0 {name=p77 lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=p78 lab=VOK}
C {lab_pin.sym} 2220 300 0 0 {name=p79 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p80 lab=CT2}
C {lab_pin.sym} 20 570 0 0 {name=p81 lab=VRECT}
C {lab_pin.sym} -20 600 0 0 {name=p82 lab=PB}
C {lab_pin.sym} 20 600 0 0 {name=p83 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M16 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=p84 lab=DD}
C {lab_pin.sym} 220 570 0 0 {name=p85 lab=CT2}
C {lab_pin.sym} 180 600 0 0 {name=p86 lab=TD}
C {lab_pin.sym} 220 600 0 0 {name=p87 lab=CT2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M17 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p88 lab=XD}
C {lab_pin.sym} 420 570 0 0 {name=p89 lab=CT2}
C {lab_pin.sym} 380 600 0 0 {name=p90 lab=RH}
C {lab_pin.sym} 420 600 0 0 {name=p91 lab=CT2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M18 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p92 lab=DD}
C {lab_pin.sym} 620 630 0 0 {name=p93 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=p94 lab=DD}
C {lab_pin.sym} 620 600 0 0 {name=p95 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M19 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p96 lab=XD}
C {lab_pin.sym} 820 630 0 0 {name=p97 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=p98 lab=DD}
C {lab_pin.sym} 820 600 0 0 {name=p99 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=p100 lab=OD}
C {lab_pin.sym} 1020 630 0 0 {name=p101 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=p102 lab=XD}
C {lab_pin.sym} 1020 600 0 0 {name=p103 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M21 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=p104 lab=OD}
C {lab_pin.sym} 1220 570 0 0 {name=p105 lab=VRECT}
C {lab_pin.sym} 1180 600 0 0 {name=p106 lab=PB}
C {lab_pin.sym} 1220 600 0 0 {name=p107 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=M22 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=p108 lab=OD}
C {lab_pin.sym} 1420 570 0 0 {name=p109 lab=VRECT}
C {lab_pin.sym} 1380 600 0 0 {name=p110 lab=VRECT}
C {lab_pin.sym} 1420 600 0 0 {name=p111 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M23 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=p112 lab=DOK}
C {lab_pin.sym} 1620 570 0 0 {name=p113 lab=VRECT}
C {lab_pin.sym} 1580 600 0 0 {name=p114 lab=OD}
C {lab_pin.sym} 1620 600 0 0 {name=p115 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=M24 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=p116 lab=DOK}
C {lab_pin.sym} 1820 630 0 0 {name=p117 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=p118 lab=OD}
C {lab_pin.sym} 1820 600 0 0 {name=p119 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M25 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=p120 lab=DOKB}
C {lab_pin.sym} 2020 570 0 0 {name=p121 lab=VRECT}
C {lab_pin.sym} 1980 600 0 0 {name=p122 lab=DOK}
C {lab_pin.sym} 2020 600 0 0 {name=p123 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=M26 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=p124 lab=DOKB}
C {lab_pin.sym} 2220 630 0 0 {name=p125 lab=VSS}
C {lab_pin.sym} 2180 600 0 0 {name=p126 lab=DOK}
C {lab_pin.sym} 2220 600 0 0 {name=p127 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M27 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=p128 lab=FL}
C {lab_pin.sym} 20 870 0 0 {name=p129 lab=VDD12}
C {lab_pin.sym} -20 900 0 0 {name=p130 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=p131 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=M28 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=p200 lab=FL}
C {lab_pin.sym} 100 1030 0 0 {name=p201 lab=VSS}
C {lab_pin.sym} 220 870 0 0 {name=p132 lab=FL}
C {lab_pin.sym} 220 930 0 0 {name=p133 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=p134 lab=NB}
C {lab_pin.sym} 220 900 0 0 {name=p135 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M29 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=p136 lab=RB1}
C {lab_pin.sym} 420 870 0 0 {name=p137 lab=VDD12}
C {lab_pin.sym} 380 900 0 0 {name=p138 lab=VOK}
C {lab_pin.sym} 420 900 0 0 {name=p139 lab=VDD12}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=M30 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=p140 lab=RB1}
C {lab_pin.sym} 620 870 0 0 {name=p141 lab=VDD12}
C {lab_pin.sym} 580 900 0 0 {name=p142 lab=DOK}
C {lab_pin.sym} 620 900 0 0 {name=p143 lab=VDD12}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M31 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=p144 lab=RB1}
C {lab_pin.sym} 820 870 0 0 {name=p145 lab=VDD12}
C {lab_pin.sym} 780 900 0 0 {name=p146 lab=FL}
C {lab_pin.sym} 820 900 0 0 {name=p147 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=p148 lab=RB1}
C {lab_pin.sym} 1020 930 0 0 {name=p149 lab=S1}
C {lab_pin.sym} 980 900 0 0 {name=p150 lab=VOK}
C {lab_pin.sym} 1020 900 0 0 {name=p151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=p152 lab=S1}
C {lab_pin.sym} 1220 930 0 0 {name=p153 lab=S2}
C {lab_pin.sym} 1180 900 0 0 {name=p154 lab=DOK}
C {lab_pin.sym} 1220 900 0 0 {name=p155 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=p156 lab=S2}
C {lab_pin.sym} 1420 930 0 0 {name=p157 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=p158 lab=FL}
C {lab_pin.sym} 1420 900 0 0 {name=p159 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=p160 lab=RSTN}
C {lab_pin.sym} 1620 870 0 0 {name=p161 lab=VDD12}
C {lab_pin.sym} 1580 900 0 0 {name=p162 lab=RB1}
C {lab_pin.sym} 1620 900 0 0 {name=p163 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=p164 lab=RSTN}
C {lab_pin.sym} 1820 930 0 0 {name=p165 lab=VSS}
C {lab_pin.sym} 1780 900 0 0 {name=p166 lab=RB1}
C {lab_pin.sym} 1820 900 0 0 {name=p167 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=p168 lab=TV}
C {lab_pin.sym} 0 1230 0 0 {name=p169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=p170 lab=TD}
C {lab_pin.sym} 200 1230 0 0 {name=p171 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=p172 lab=RH}
C {lab_pin.sym} 400 1230 0 0 {name=p173 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=p302 lab=FL}
C {lab_pin.sym} 2020 930 0 0 {name=p303 lab=SR}
C {lab_pin.sym} 1980 900 0 0 {name=p304 lab=VOKB}
C {lab_pin.sym} 2020 900 0 0 {name=p305 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 900 0 0 {name=M38 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=p306 lab=FL}
C {lab_pin.sym} 2220 930 0 0 {name=p307 lab=SU}
C {lab_pin.sym} 2180 900 0 0 {name=p308 lab=OU}
C {lab_pin.sym} 2220 900 0 0 {name=p309 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=p310 lab=SU}
C {lab_pin.sym} 2420 930 0 0 {name=p311 lab=SD}
C {lab_pin.sym} 2380 900 0 0 {name=p312 lab=RB1}
C {lab_pin.sym} 2420 900 0 0 {name=p313 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M40 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=p314 lab=VRECT}
C {lab_pin.sym} 20 1530 0 0 {name=p315 lab=CT3}
C {lab_pin.sym} -20 1500 0 0 {name=p316 lab=PB}
C {lab_pin.sym} 20 1500 0 0 {name=p317 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=M41 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=p318 lab=CT3}
C {lab_pin.sym} 220 1530 0 0 {name=p319 lab=DU}
C {lab_pin.sym} 180 1500 0 0 {name=p320 lab=RH}
C {lab_pin.sym} 220 1500 0 0 {name=p321 lab=CT3}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=M42 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=p322 lab=CT3}
C {lab_pin.sym} 420 1530 0 0 {name=p323 lab=XU}
C {lab_pin.sym} 380 1500 0 0 {name=p324 lab=TU}
C {lab_pin.sym} 420 1500 0 0 {name=p325 lab=CT3}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=M43 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=p326 lab=DU}
C {lab_pin.sym} 620 1530 0 0 {name=p327 lab=VSS}
C {lab_pin.sym} 580 1500 0 0 {name=p328 lab=DU}
C {lab_pin.sym} 620 1500 0 0 {name=p329 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=M44 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=p330 lab=XU}
C {lab_pin.sym} 820 1530 0 0 {name=p331 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=p332 lab=DU}
C {lab_pin.sym} 820 1500 0 0 {name=p333 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=M45 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=p334 lab=OU}
C {lab_pin.sym} 1020 1530 0 0 {name=p335 lab=VSS}
C {lab_pin.sym} 980 1500 0 0 {name=p336 lab=XU}
C {lab_pin.sym} 1020 1500 0 0 {name=p337 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=M46 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=p338 lab=VRECT}
C {lab_pin.sym} 1220 1530 0 0 {name=p339 lab=OU}
C {lab_pin.sym} 1180 1500 0 0 {name=p340 lab=PB}
C {lab_pin.sym} 1220 1500 0 0 {name=p341 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1500 0 0 {name=M47 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=p342 lab=VRECT}
C {lab_pin.sym} 1420 1530 0 0 {name=p343 lab=OU}
C {lab_pin.sym} 1380 1500 0 0 {name=p344 lab=VRECT}
C {lab_pin.sym} 1420 1500 0 0 {name=p345 lab=VRECT}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=p346 lab=TU}
C {lab_pin.sym} 600 1230 0 0 {name=p347 lab=VSS}
T {release memory} 0 1760 0 0 0.25 0.25 {}
T {with M37, after a release only} 40 1840 0 0 0.2 0.2 {}
T {latch, REL side} 240 1840 0 0 0.2 0.2 {}
T {weak, so that M53 sets it} 440 1840 0 0 0.2 0.2 {}
T {latch, RELB side} 640 1840 0 0 0.2 0.2 {}
T {latch, RELB side} 840 1840 0 0 0.2 0.2 {}
T {sets REL at the release} 1040 1840 0 0 0.2 0.2 {}
T {37 fF, RELB rises with VDD12} 1240 1840 0 0 0.2 0.2 {}
T {37 fF, REL starts low} 1440 1840 0 0 0.2 0.2 {}
T {REL rises at the first release and holds while VDD12 lasts, so a low rail restarts the timer only after a release. At the first start the bench can supply VDD12 before VRECT is valid (ask), and the timer then runs from VDD12 as before.} 0 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=M48 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=p348 lab=SR}
C {lab_pin.sym} 20 1930 0 0 {name=p349 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=p350 lab=REL}
C {lab_pin.sym} 20 1900 0 0 {name=p351 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1900 0 0 {name=M49 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=p352 lab=VDD12}
C {lab_pin.sym} 220 1930 0 0 {name=p353 lab=REL}
C {lab_pin.sym} 180 1900 0 0 {name=p354 lab=RELB}
C {lab_pin.sym} 220 1900 0 0 {name=p355 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=M50 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=p356 lab=REL}
C {lab_pin.sym} 420 1930 0 0 {name=p357 lab=VSS}
C {lab_pin.sym} 380 1900 0 0 {name=p358 lab=RELB}
C {lab_pin.sym} 420 1900 0 0 {name=p359 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1900 0 0 {name=M51 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=p360 lab=VDD12}
C {lab_pin.sym} 620 1930 0 0 {name=p361 lab=RELB}
C {lab_pin.sym} 580 1900 0 0 {name=p362 lab=REL}
C {lab_pin.sym} 620 1900 0 0 {name=p363 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1900 0 0 {name=M52 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=p364 lab=RELB}
C {lab_pin.sym} 820 1930 0 0 {name=p365 lab=VSS}
C {lab_pin.sym} 780 1900 0 0 {name=p366 lab=REL}
C {lab_pin.sym} 820 1900 0 0 {name=p367 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1900 0 0 {name=M53 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=p368 lab=VDD12}
C {lab_pin.sym} 1020 1930 0 0 {name=p369 lab=REL}
C {lab_pin.sym} 980 1900 0 0 {name=p370 lab=RB1}
C {lab_pin.sym} 1020 1900 0 0 {name=p371 lab=VDD12}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=p372 lab=VDD12}
C {lab_pin.sym} 1200 1930 0 0 {name=p373 lab=RELB}
C {sg13g2_pr/cap_cmim.sym} 1400 1900 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 0 {name=p374 lab=REL}
C {lab_pin.sym} 1400 1930 0 0 {name=p375 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 900 0 0 {name=M54 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=p376 lab=SD}
C {lab_pin.sym} 2620 930 0 0 {name=p377 lab=VSS}
C {lab_pin.sym} 2580 900 0 0 {name=p378 lab=DOK}
C {lab_pin.sym} 2620 900 0 0 {name=p379 lab=VSS}
