v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_ldo.sch: 1.2 V regulator with a slope-controlled start} 0 -260 0 0 0.4 0.4 {}
T {reference and divider} 0 -200 0 0 0.25 0.25 {}
T {2 Mohm, 0.15 uA from the reference} 40 -60 0 0 0.2 0.2 {}
T {matches R1} 240 -60 0 0 0.2 0.2 {}
T {rppd in 7 um units, 134 units} 440 -60 0 0 0.2 0.2 {}
T {9 units, re-entry tap T0 at 0.99 V} 640 -60 0 0 0.2 0.2 {}
T {1 unit, release tap T1 at 1.18 V} 840 -60 0 0 0.2 0.2 {}
T {48 units, 1.76 uA at tt and 1.57 uA at ss, 105 C} 1040 -60 0 0 0.2 0.2 {}
T {0.49 pF lead on T1} 1240 -60 0 0 0.2 0.2 {}
T {FB is VDD12 / 4 and VH is VREF06 / 2, so both pairs keep their tails down to a rail of 1.1 V at ss and -40 C.} 0 60 0 0 0.2 0.2 {}
T {error amplifier} 0 300 0 0 0.25 0.25 {}
T {tail, PB unit, 100 nA} 40 440 0 0 0.2 0.2 {}
T {pair on VH, 80 um2 for 1 mV of mismatch} 240 440 0 0 0.2 0.2 {}
T {pair on FB, mirror diode side} 440 440 0 0 0.2 0.2 {}
T {mirror diode, 64 um2, the FB offset counts 4 times at VDD12} 640 440 0 0 0.2 0.2 {}
T {mirror output, drives X1} 840 440 0 0 0.2 0.2 {}
T {outer Miller, 5.1 pF} 1040 440 0 0 0.2 0.2 {}
T {4 units, 200 nA at balance} 1240 440 0 0 0.2 0.2 {}
T {pmos diode} 1440 440 0 0 0.2 0.2 {}
T {x2 mirror, 400 nA into X2} 40 740 0 0 0.2 0.2 {}
T {4 NB units, X2 sink} 240 740 0 0 0.2 0.2 {}
T {inner Miller across the pass device, 5 pF} 440 740 0 0 0.2 0.2 {}
T {400 kohm, zero with C3 near 80 kHz} 640 740 0 0 0.2 0.2 {}
T {shorts RZ in start mode} 840 740 0 0 0.2 0.2 {}
T {shorts RZ in start mode} 1040 740 0 0 0.2 0.2 {}
T {holds Z3 at VRECT until BOK} 1240 740 0 0 0.2 0.2 {}
T {RZ puts a zero under the pass device's pole, which sits near 43 kHz at no load on 100 pF, so the Miller loop through C2 crosses over on one integrator at every load. The start current through C3 would leave half a volt across RZ and kick X2 at the release, so RZ is shorted in start mode, and Z3 starts from VRECT with X2.} 0 860 0 0 0.2 0.2 {}
T {pass device, hold and load} 0 1000 0 0 0.25 0.25 {}
T {pass, 40 mV dropout at 20 uA} 40 1140 0 0 0.2 0.2 {}
T {holds the pass gate at VRECT until BOK} 240 1140 0 0 0.2 0.2 {}
T {100 pF load, 4 x 129 um squares} 440 1140 0 0 0.2 0.2 {}
T {pass floor} 0 1400 0 0 0.25 0.25 {}
T {1:20 replica of the pass device} 40 1540 0 0 0.2 0.2 {}
T {level shift for M15} 240 1540 0 0 0.2 0.2 {}
T {25 nA, 1/16 NB unit} 440 1540 0 0 0.2 0.2 {}
T {pulls X2 down to the replica gate} 640 1540 0 0 0.2 0.2 {}
T {about 40 NB units, beats M8 after an overshoot} 840 1540 0 0 0.2 0.2 {}
T {off until BOK} 1040 1540 0 0 0.2 0.2 {}
T {X2 is kept below the gate of a 1:20 replica at 25 nA, so the pass device keeps about 0.5 uA and the loop recovers quickly from an overshoot at no load.} 0 1660 0 0 0.2 0.2 {}
T {rail rise hold} 0 1900 0 0 0.25 0.25 {}
T {0.2 pF, 1 V/us gives 200 nA} 40 2040 0 0 0.2 0.2 {}
T {50 nA bias of K} 240 2040 0 0 0.2 0.2 {}
T {K diode} 440 2040 0 0 0.2 0.2 {}
T {copies K and beats the pull-up of G on a fast rise} 640 2040 0 0 0.2 0.2 {}
T {PB unit, releases G within 1 us} 840 2040 0 0 0.2 0.2 {}
T {holds the pass gate at VRECT} 1040 2040 0 0 0.2 0.2 {}
T {rail slope diode} 1240 2040 0 0 0.2 0.2 {}
T {0.6 pF, takes the rail slope through MF1} 1440 2040 0 0 0.2 0.2 {}
T {5 x MF1, 3 of the 5 pF of C3 into X2} 1640 2040 0 0 0.2 0.2 {}
T {5 nA bleed, 25 nA into X2 at rest} 1840 2040 0 0 0.2 0.2 {}
T {A rail rising faster than about 1 V/us, as at the end of a brown-out, holds the pass gate at VRECT, because the loop cannot follow such a step. On a slower rise X2 must follow VRECT against C3, and MF2 supplies most of that current, so the second stage does not lag and the pass device does not overdrive VDD12.} 0 2160 0 0 0.2 0.2 {}
T {start comparator} 0 2400 0 0 0.25 0.25 {}
T {tail, 2 PB units, 200 nA} 40 2540 0 0 0.2 0.2 {}
T {small pair, speed over offset} 240 2540 0 0 0.2 0.2 {}
T {TX side} 440 2540 0 0 0.2 0.2 {}
T {mirror diode} 640 2540 0 0 0.2 0.2 {}
T {mirror output CO} 840 2540 0 0 0.2 0.2 {}
T {5 nA default} 1040 2540 0 0 0.2 0.2 {}
T {second stage} 1240 2540 0 0 0.2 0.2 {}
T {PB unit load} 1440 2540 0 0 0.2 0.2 {}
T {G inverted} 40 2840 0 0 0.2 0.2 {}
T {G inverted} 240 2840 0 0 0.2 0.2 {}
T {start if CN or GB, and BOK} 440 2840 0 0 0.2 0.2 {}
T {gate} 640 2840 0 0 0.2 0.2 {}
T {gate} 840 2840 0 0 0.2 0.2 {}
T {gate} 1040 2840 0 0 0.2 0.2 {}
T {gate} 1240 2840 0 0 0.2 0.2 {}
T {gate} 1440 2840 0 0 0.2 0.2 {}
T {START buffer} 40 3140 0 0 0.2 0.2 {}
T {START buffer} 240 3140 0 0 0.2 0.2 {}
T {T1 in start mode} 440 3140 0 0 0.2 0.2 {}
T {T1 while the rail rise hold is on} 640 3140 0 0 0.2 0.2 {}
T {T0 otherwise} 840 3140 0 0 0.2 0.2 {}
T {T0 off in the hold} 1040 3140 0 0 0.2 0.2 {}
T {START is high while BOK is high and either VDD12 is below 1.18 V or the rail rise hold is on. The tap select adds hysteresis down to 0.99 V, and a starved pair reads as start. A brown-out therefore always ends in start mode, with X1 held, whatever VDD12 kept through the dip.} 0 3260 0 0 0.2 0.2 {}
T {start mode} 0 3500 0 0 0.25 0.25 {}
T {1:100 replica of the pass device} 40 3640 0 0 0.2 0.2 {}
T {connects M45} 240 3640 0 0 0.2 0.2 {}
T {DG low in start mode} 440 3640 0 0 0.2 0.2 {}
T {PB unit, DG rises in about 1 us} 640 3640 0 0 0.2 0.2 {}
T {54 fF on DG} 840 3640 0 0 0.2 0.2 {}
T {16 x Q, start sink on X2 and the start current of C3} 1040 3640 0 0 0.2 0.2 {}
T {start switch} 1240 3640 0 0 0.2 0.2 {}
T {Q diode} 1440 3640 0 0 0.2 0.2 {}
T {400 nA into Q} 40 3940 0 0 0.2 0.2 {}
T {start switch} 240 3940 0 0 0.2 0.2 {}
T {0.34 pF slope sense} 440 3940 0 0 0.2 0.2 {}
T {CS diode} 640 3940 0 0 0.2 0.2 {}
T {25 nA keeps CS at threshold} 840 3940 0 0 0.2 0.2 {}
T {4 x CS out of Q} 1040 3940 0 0 0.2 0.2 {}
T {48 units, 1.2 uA plus the Miller current} 1240 3940 0 0 0.2 0.2 {}
T {start switch} 1440 3940 0 0 0.2 0.2 {}
T {1.2 uA into X1} 40 4240 0 0 0.2 0.2 {}
T {start switch} 240 4240 0 0 0.2 0.2 {}
T {The pass device mirrors M45 at 1:100, and a slope servo on C7 sets its current for about 0.3 V/us at any load and rail slope while X1 is held near its operating point. M45 stays connected for about 1 us after the release, so the pass current falls to the load before X2 is left to the loop.} 0 4360 0 0 0.2 0.2 {}
T {wire loads} 0 4600 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VRECT}
C {ipin.sym} -300 40 0 0 {name=p2 lab=VREF06}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=BOK}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD12}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p8 lab=VREF06}
C {lab_pin.sym} 0 30 0 0 {name=p9 lab=VH}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=735e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=p10 lab=VH}
C {lab_pin.sym} 200 30 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=938e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=p12 lab=VDD12}
C {lab_pin.sym} 400 30 0 0 {name=p13 lab=T0}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=0.5e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p14 lab=T0}
C {lab_pin.sym} 600 30 0 0 {name=p15 lab=T1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p16 lab=T1}
C {lab_pin.sym} 800 30 0 0 {name=p17 lab=FB}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=0.5e-6 l=336e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p18 lab=FB}
C {lab_pin.sym} 1000 30 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p20 lab=VDD12}
C {lab_pin.sym} 1200 30 0 0 {name=p21 lab=T1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=p22 lab=TAIL}
C {lab_pin.sym} 20 470 0 0 {name=p23 lab=VRECT}
C {lab_pin.sym} -20 500 0 0 {name=p24 lab=PB}
C {lab_pin.sym} 20 500 0 0 {name=p25 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=p26 lab=X1}
C {lab_pin.sym} 220 470 0 0 {name=p27 lab=TAIL}
C {lab_pin.sym} 180 500 0 0 {name=p28 lab=VH}
C {lab_pin.sym} 220 500 0 0 {name=p29 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=p30 lab=D1}
C {lab_pin.sym} 420 470 0 0 {name=p31 lab=TAIL}
C {lab_pin.sym} 380 500 0 0 {name=p32 lab=FB}
C {lab_pin.sym} 420 500 0 0 {name=p33 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M4 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=p34 lab=D1}
C {lab_pin.sym} 620 530 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=p36 lab=D1}
C {lab_pin.sym} 620 500 0 0 {name=p37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M5 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=p38 lab=X1}
C {lab_pin.sym} 820 530 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 780 500 0 0 {name=p40 lab=D1}
C {lab_pin.sym} 820 500 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C2 model=cap_cmim w=58.4e-6 l=58.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=p42 lab=VDD12}
C {lab_pin.sym} 1000 530 0 0 {name=p43 lab=X1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M6 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=p44 lab=D2}
C {lab_pin.sym} 1220 530 0 0 {name=p45 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=p46 lab=X1}
C {lab_pin.sym} 1220 500 0 0 {name=p47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=M7 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=p48 lab=D2}
C {lab_pin.sym} 1420 470 0 0 {name=p49 lab=VRECT}
C {lab_pin.sym} 1380 500 0 0 {name=p50 lab=D2}
C {lab_pin.sym} 1420 500 0 0 {name=p51 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M8 l=4u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p52 lab=X2}
C {lab_pin.sym} 20 770 0 0 {name=p53 lab=VRECT}
C {lab_pin.sym} -20 800 0 0 {name=p54 lab=D2}
C {lab_pin.sym} 20 800 0 0 {name=p55 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=M9 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=p56 lab=X2}
C {lab_pin.sym} 220 830 0 0 {name=p57 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=p58 lab=NB}
C {lab_pin.sym} 220 800 0 0 {name=p59 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=p60 lab=VDD12}
C {lab_pin.sym} 400 830 0 0 {name=p61 lab=Z3}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=RZ w=0.5e-6 l=147e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=p336 lab=Z3}
C {lab_pin.sym} 600 830 0 0 {name=p337 lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MZN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=p338 lab=Z3}
C {lab_pin.sym} 820 830 0 0 {name=p339 lab=X2}
C {lab_pin.sym} 780 800 0 0 {name=p340 lab=START}
C {lab_pin.sym} 820 800 0 0 {name=p341 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MZP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=p342 lab=Z3}
C {lab_pin.sym} 1020 770 0 0 {name=p343 lab=X2}
C {lab_pin.sym} 980 800 0 0 {name=p344 lab=STARTB}
C {lab_pin.sym} 1020 800 0 0 {name=p345 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MZB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=p346 lab=Z3}
C {lab_pin.sym} 1220 770 0 0 {name=p347 lab=VRECT}
C {lab_pin.sym} 1180 800 0 0 {name=p348 lab=BOK}
C {lab_pin.sym} 1220 800 0 0 {name=p349 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M10 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p62 lab=VDD12}
C {lab_pin.sym} 20 1170 0 0 {name=p63 lab=VRECT}
C {lab_pin.sym} -20 1200 0 0 {name=p64 lab=X2}
C {lab_pin.sym} 20 1200 0 0 {name=p65 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=p66 lab=X2}
C {lab_pin.sym} 220 1170 0 0 {name=p67 lab=VRECT}
C {lab_pin.sym} 180 1200 0 0 {name=p68 lab=BOK}
C {lab_pin.sym} 220 1200 0 0 {name=p69 lab=VRECT}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C4 model=cap_cmim w=129.1e-6 l=129.1e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=p70 lab=VDD12}
C {lab_pin.sym} 400 1230 0 0 {name=p71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=p72 lab=RC}
C {lab_pin.sym} 20 1570 0 0 {name=p73 lab=VRECT}
C {lab_pin.sym} -20 1600 0 0 {name=p74 lab=RC}
C {lab_pin.sym} 20 1600 0 0 {name=p75 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=p76 lab=RCS}
C {lab_pin.sym} 220 1570 0 0 {name=p77 lab=RC}
C {lab_pin.sym} 180 1600 0 0 {name=p78 lab=RCS}
C {lab_pin.sym} 220 1600 0 0 {name=p79 lab=RC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=M14 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=p80 lab=RCS}
C {lab_pin.sym} 420 1630 0 0 {name=p81 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=p82 lab=NB}
C {lab_pin.sym} 420 1600 0 0 {name=p83 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=p84 lab=CL}
C {lab_pin.sym} 620 1570 0 0 {name=p85 lab=X2}
C {lab_pin.sym} 580 1600 0 0 {name=p86 lab=RCS}
C {lab_pin.sym} 620 1600 0 0 {name=p87 lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=p88 lab=CL}
C {lab_pin.sym} 820 1630 0 0 {name=p89 lab=CLS}
C {lab_pin.sym} 780 1600 0 0 {name=p90 lab=NB}
C {lab_pin.sym} 820 1600 0 0 {name=p91 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=p92 lab=CLS}
C {lab_pin.sym} 1020 1630 0 0 {name=p93 lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=p94 lab=BOK}
C {lab_pin.sym} 1020 1600 0 0 {name=p95 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=p96 lab=VRECT}
C {lab_pin.sym} 0 2130 0 0 {name=p97 lab=K}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2100 0 0 {name=M18 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=p98 lab=K}
C {lab_pin.sym} 220 2070 0 0 {name=p99 lab=VRECT}
C {lab_pin.sym} 180 2100 0 0 {name=p100 lab=PB}
C {lab_pin.sym} 220 2100 0 0 {name=p101 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=M19 l=4u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=p102 lab=K}
C {lab_pin.sym} 420 2130 0 0 {name=p103 lab=VSS}
C {lab_pin.sym} 380 2100 0 0 {name=p104 lab=K}
C {lab_pin.sym} 420 2100 0 0 {name=p105 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=p106 lab=G}
C {lab_pin.sym} 620 2130 0 0 {name=p107 lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=p108 lab=K}
C {lab_pin.sym} 620 2100 0 0 {name=p109 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=M21 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=p110 lab=G}
C {lab_pin.sym} 820 2070 0 0 {name=p111 lab=VRECT}
C {lab_pin.sym} 780 2100 0 0 {name=p112 lab=PB}
C {lab_pin.sym} 820 2100 0 0 {name=p113 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=p114 lab=X2}
C {lab_pin.sym} 1020 2070 0 0 {name=p115 lab=VRECT}
C {lab_pin.sym} 980 2100 0 0 {name=p116 lab=G}
C {lab_pin.sym} 1020 2100 0 0 {name=p117 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MF1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=p350 lab=F}
C {lab_pin.sym} 1220 2070 0 0 {name=p351 lab=VRECT}
C {lab_pin.sym} 1180 2100 0 0 {name=p352 lab=F}
C {lab_pin.sym} 1220 2100 0 0 {name=p353 lab=VRECT}
C {sg13g2_pr/cap_cmim.sym} 1400 2100 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=p354 lab=F}
C {lab_pin.sym} 1400 2130 0 0 {name=p355 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MF2 l=1u w=1u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=p356 lab=X2}
C {lab_pin.sym} 1620 2070 0 0 {name=p357 lab=VRECT}
C {lab_pin.sym} 1580 2100 0 0 {name=p358 lab=F}
C {lab_pin.sym} 1620 2100 0 0 {name=p359 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2100 0 0 {name=MF3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=p360 lab=F}
C {lab_pin.sym} 1820 2130 0 0 {name=p361 lab=VSS}
C {lab_pin.sym} 1780 2100 0 0 {name=p362 lab=NB}
C {lab_pin.sym} 1820 2100 0 0 {name=p363 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M23 l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=p118 lab=STAIL}
C {lab_pin.sym} 20 2570 0 0 {name=p119 lab=VRECT}
C {lab_pin.sym} -20 2600 0 0 {name=p120 lab=PB}
C {lab_pin.sym} 20 2600 0 0 {name=p121 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=p122 lab=CO}
C {lab_pin.sym} 220 2570 0 0 {name=p123 lab=STAIL}
C {lab_pin.sym} 180 2600 0 0 {name=p124 lab=VH}
C {lab_pin.sym} 220 2600 0 0 {name=p125 lab=STAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=p126 lab=DS}
C {lab_pin.sym} 420 2570 0 0 {name=p127 lab=STAIL}
C {lab_pin.sym} 380 2600 0 0 {name=p128 lab=TX}
C {lab_pin.sym} 420 2600 0 0 {name=p129 lab=STAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=p130 lab=DS}
C {lab_pin.sym} 620 2630 0 0 {name=p131 lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=p132 lab=DS}
C {lab_pin.sym} 620 2600 0 0 {name=p133 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=M27 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=p134 lab=CO}
C {lab_pin.sym} 820 2630 0 0 {name=p135 lab=VSS}
C {lab_pin.sym} 780 2600 0 0 {name=p136 lab=DS}
C {lab_pin.sym} 820 2600 0 0 {name=p137 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2600 0 0 {name=M28 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=p138 lab=CO}
C {lab_pin.sym} 1020 2630 0 0 {name=p139 lab=VSS}
C {lab_pin.sym} 980 2600 0 0 {name=p140 lab=NB}
C {lab_pin.sym} 1020 2600 0 0 {name=p141 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=M29 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=p142 lab=CN}
C {lab_pin.sym} 1220 2630 0 0 {name=p143 lab=VSS}
C {lab_pin.sym} 1180 2600 0 0 {name=p144 lab=CO}
C {lab_pin.sym} 1220 2600 0 0 {name=p145 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2600 0 0 {name=M30 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=p146 lab=CN}
C {lab_pin.sym} 1420 2570 0 0 {name=p147 lab=VRECT}
C {lab_pin.sym} 1380 2600 0 0 {name=p148 lab=PB}
C {lab_pin.sym} 1420 2600 0 0 {name=p149 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=M31 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=p150 lab=GB}
C {lab_pin.sym} 20 2870 0 0 {name=p151 lab=VRECT}
C {lab_pin.sym} -20 2900 0 0 {name=p152 lab=G}
C {lab_pin.sym} 20 2900 0 0 {name=p153 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2900 0 0 {name=M32 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=p154 lab=GB}
C {lab_pin.sym} 220 2930 0 0 {name=p155 lab=VSS}
C {lab_pin.sym} 180 2900 0 0 {name=p156 lab=G}
C {lab_pin.sym} 220 2900 0 0 {name=p157 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2900 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2930 0 0 {name=p158 lab=SNP}
C {lab_pin.sym} 420 2870 0 0 {name=p159 lab=VRECT}
C {lab_pin.sym} 380 2900 0 0 {name=p160 lab=CN}
C {lab_pin.sym} 420 2900 0 0 {name=p161 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2900 0 0 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2930 0 0 {name=p162 lab=STARTB}
C {lab_pin.sym} 620 2870 0 0 {name=p163 lab=SNP}
C {lab_pin.sym} 580 2900 0 0 {name=p164 lab=GB}
C {lab_pin.sym} 620 2900 0 0 {name=p165 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2900 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2930 0 0 {name=p166 lab=STARTB}
C {lab_pin.sym} 820 2870 0 0 {name=p167 lab=VRECT}
C {lab_pin.sym} 780 2900 0 0 {name=p168 lab=BOK}
C {lab_pin.sym} 820 2900 0 0 {name=p169 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2900 0 0 {name=M36 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2870 0 0 {name=p170 lab=STARTB}
C {lab_pin.sym} 1020 2930 0 0 {name=p171 lab=SNA}
C {lab_pin.sym} 980 2900 0 0 {name=p172 lab=CN}
C {lab_pin.sym} 1020 2900 0 0 {name=p173 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2900 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 0 {name=p174 lab=STARTB}
C {lab_pin.sym} 1220 2930 0 0 {name=p175 lab=SNA}
C {lab_pin.sym} 1180 2900 0 0 {name=p176 lab=GB}
C {lab_pin.sym} 1220 2900 0 0 {name=p177 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2900 0 0 {name=M38 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2870 0 0 {name=p178 lab=SNA}
C {lab_pin.sym} 1420 2930 0 0 {name=p179 lab=VSS}
C {lab_pin.sym} 1380 2900 0 0 {name=p180 lab=BOK}
C {lab_pin.sym} 1420 2900 0 0 {name=p181 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=p182 lab=START}
C {lab_pin.sym} 20 3170 0 0 {name=p183 lab=VRECT}
C {lab_pin.sym} -20 3200 0 0 {name=p184 lab=STARTB}
C {lab_pin.sym} 20 3200 0 0 {name=p185 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3200 0 0 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=p186 lab=START}
C {lab_pin.sym} 220 3230 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 180 3200 0 0 {name=p188 lab=STARTB}
C {lab_pin.sym} 220 3200 0 0 {name=p189 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3200 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=p190 lab=TX}
C {lab_pin.sym} 420 3230 0 0 {name=p191 lab=T1}
C {lab_pin.sym} 380 3200 0 0 {name=p192 lab=START}
C {lab_pin.sym} 420 3200 0 0 {name=p193 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3200 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=p194 lab=TX}
C {lab_pin.sym} 620 3230 0 0 {name=p195 lab=T1}
C {lab_pin.sym} 580 3200 0 0 {name=p196 lab=GB}
C {lab_pin.sym} 620 3200 0 0 {name=p197 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3200 0 0 {name=M43 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=p198 lab=TX}
C {lab_pin.sym} 820 3230 0 0 {name=p199 lab=TM}
C {lab_pin.sym} 780 3200 0 0 {name=p200 lab=STARTB}
C {lab_pin.sym} 820 3200 0 0 {name=p201 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3200 0 0 {name=M44 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=p202 lab=TM}
C {lab_pin.sym} 1020 3230 0 0 {name=p203 lab=T0}
C {lab_pin.sym} 980 3200 0 0 {name=p204 lab=G}
C {lab_pin.sym} 1020 3200 0 0 {name=p205 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3700 0 0 {name=M45 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=p206 lab=X2}
C {lab_pin.sym} 20 3670 0 0 {name=p207 lab=SD}
C {lab_pin.sym} -20 3700 0 0 {name=p208 lab=X2}
C {lab_pin.sym} 20 3700 0 0 {name=p209 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3700 0 0 {name=M46 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3730 0 0 {name=p210 lab=SD}
C {lab_pin.sym} 220 3670 0 0 {name=p211 lab=VRECT}
C {lab_pin.sym} 180 3700 0 0 {name=p212 lab=DG}
C {lab_pin.sym} 220 3700 0 0 {name=p213 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3700 0 0 {name=M47 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 0 {name=p214 lab=DG}
C {lab_pin.sym} 420 3730 0 0 {name=p215 lab=VSS}
C {lab_pin.sym} 380 3700 0 0 {name=p216 lab=START}
C {lab_pin.sym} 420 3700 0 0 {name=p217 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3700 0 0 {name=M48 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3730 0 0 {name=p218 lab=DG}
C {lab_pin.sym} 620 3670 0 0 {name=p219 lab=VRECT}
C {lab_pin.sym} 580 3700 0 0 {name=p220 lab=PB}
C {lab_pin.sym} 620 3700 0 0 {name=p221 lab=VRECT}
C {sg13g2_pr/cap_cmim.sym} 800 3700 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3670 0 0 {name=p222 lab=DG}
C {lab_pin.sym} 800 3730 0 0 {name=p223 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3700 0 0 {name=M49 l=4u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3670 0 0 {name=p224 lab=X2}
C {lab_pin.sym} 1020 3730 0 0 {name=p225 lab=SN1}
C {lab_pin.sym} 980 3700 0 0 {name=p226 lab=Q}
C {lab_pin.sym} 1020 3700 0 0 {name=p227 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3700 0 0 {name=M50 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 0 {name=p228 lab=SN1}
C {lab_pin.sym} 1220 3730 0 0 {name=p229 lab=VSS}
C {lab_pin.sym} 1180 3700 0 0 {name=p230 lab=START}
C {lab_pin.sym} 1220 3700 0 0 {name=p231 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3700 0 0 {name=M51 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=p232 lab=Q}
C {lab_pin.sym} 1420 3730 0 0 {name=p233 lab=VSS}
C {lab_pin.sym} 1380 3700 0 0 {name=p234 lab=Q}
C {lab_pin.sym} 1420 3700 0 0 {name=p235 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=M52 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 0 {name=p236 lab=Q}
C {lab_pin.sym} 20 3970 0 0 {name=p237 lab=QS}
C {lab_pin.sym} -20 4000 0 0 {name=p238 lab=PB}
C {lab_pin.sym} 20 4000 0 0 {name=p239 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4000 0 0 {name=M53 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4030 0 0 {name=p240 lab=QS}
C {lab_pin.sym} 220 3970 0 0 {name=p241 lab=VRECT}
C {lab_pin.sym} 180 4000 0 0 {name=p242 lab=STARTB}
C {lab_pin.sym} 220 4000 0 0 {name=p243 lab=VRECT}
C {sg13g2_pr/cap_cmim.sym} 400 4000 0 0 {name=C7 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3970 0 0 {name=p244 lab=VDD12}
C {lab_pin.sym} 400 4030 0 0 {name=p245 lab=CS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4000 0 0 {name=M54 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=p246 lab=CS}
C {lab_pin.sym} 620 4030 0 0 {name=p247 lab=VSS}
C {lab_pin.sym} 580 4000 0 0 {name=p248 lab=CS}
C {lab_pin.sym} 620 4000 0 0 {name=p249 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4000 0 0 {name=M55 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4030 0 0 {name=p250 lab=CS}
C {lab_pin.sym} 820 3970 0 0 {name=p251 lab=VRECT}
C {lab_pin.sym} 780 4000 0 0 {name=p252 lab=PB}
C {lab_pin.sym} 820 4000 0 0 {name=p253 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4000 0 0 {name=M56 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=p254 lab=Q}
C {lab_pin.sym} 1020 4030 0 0 {name=p255 lab=VSS}
C {lab_pin.sym} 980 4000 0 0 {name=p256 lab=CS}
C {lab_pin.sym} 1020 4000 0 0 {name=p257 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4000 0 0 {name=M57 l=4u w=1u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=p258 lab=X1}
C {lab_pin.sym} 1220 4030 0 0 {name=p259 lab=PK}
C {lab_pin.sym} 1180 4000 0 0 {name=p260 lab=X1}
C {lab_pin.sym} 1220 4000 0 0 {name=p261 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4000 0 0 {name=M58 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3970 0 0 {name=p262 lab=PK}
C {lab_pin.sym} 1420 4030 0 0 {name=p263 lab=VSS}
C {lab_pin.sym} 1380 4000 0 0 {name=p264 lab=START}
C {lab_pin.sym} 1420 4000 0 0 {name=p265 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4300 0 0 {name=M59 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=p266 lab=X1}
C {lab_pin.sym} 20 4270 0 0 {name=p267 lab=PKS}
C {lab_pin.sym} -20 4300 0 0 {name=p268 lab=PB}
C {lab_pin.sym} 20 4300 0 0 {name=p269 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4300 0 0 {name=M60 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4330 0 0 {name=p270 lab=PKS}
C {lab_pin.sym} 220 4270 0 0 {name=p271 lab=VRECT}
C {lab_pin.sym} 180 4300 0 0 {name=p272 lab=STARTB}
C {lab_pin.sym} 220 4300 0 0 {name=p273 lab=VRECT}
C {sg13g2_pr/cap_cpara.sym} 0 4800 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=p274 lab=FB}
C {lab_pin.sym} 0 4830 0 0 {name=p275 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 4800 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 4770 0 0 {name=p276 lab=X1}
C {lab_pin.sym} 200 4830 0 0 {name=p277 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 4800 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 4770 0 0 {name=p278 lab=X2}
C {lab_pin.sym} 400 4830 0 0 {name=p279 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 4800 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 4770 0 0 {name=p280 lab=VH}
C {lab_pin.sym} 600 4830 0 0 {name=p281 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 4800 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 4770 0 0 {name=p282 lab=TX}
C {lab_pin.sym} 800 4830 0 0 {name=p283 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 4800 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 4770 0 0 {name=p284 lab=T1}
C {lab_pin.sym} 1000 4830 0 0 {name=p285 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4800 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 4770 0 0 {name=p286 lab=CO}
C {lab_pin.sym} 1200 4830 0 0 {name=p287 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 4800 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 4770 0 0 {name=p288 lab=CN}
C {lab_pin.sym} 1400 4830 0 0 {name=p289 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 4800 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 4770 0 0 {name=p290 lab=STARTB}
C {lab_pin.sym} 1600 4830 0 0 {name=p291 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 4800 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 4770 0 0 {name=p292 lab=START}
C {lab_pin.sym} 1800 4830 0 0 {name=p293 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 4800 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 4770 0 0 {name=p294 lab=G}
C {lab_pin.sym} 2000 4830 0 0 {name=p295 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 4800 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 4770 0 0 {name=p296 lab=K}
C {lab_pin.sym} 2200 4830 0 0 {name=p297 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 4800 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 4770 0 0 {name=p298 lab=Q}
C {lab_pin.sym} 2400 4830 0 0 {name=p299 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 4800 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 4770 0 0 {name=p300 lab=CS}
C {lab_pin.sym} 2600 4830 0 0 {name=p301 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 4800 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 4770 0 0 {name=p302 lab=SD}
C {lab_pin.sym} 2800 4830 0 0 {name=p303 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 4800 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 4770 0 0 {name=p304 lab=PK}
C {lab_pin.sym} 3000 4830 0 0 {name=p305 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=p306 lab=PKS}
C {lab_pin.sym} 0 5030 0 0 {name=p307 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 5000 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 4970 0 0 {name=p308 lab=QS}
C {lab_pin.sym} 200 5030 0 0 {name=p309 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 5000 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 4970 0 0 {name=p310 lab=SN1}
C {lab_pin.sym} 400 5030 0 0 {name=p311 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 5000 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 4970 0 0 {name=p312 lab=CL}
C {lab_pin.sym} 600 5030 0 0 {name=p313 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 5000 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 4970 0 0 {name=p314 lab=RC}
C {lab_pin.sym} 800 5030 0 0 {name=p315 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 5000 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 4970 0 0 {name=p316 lab=RCS}
C {lab_pin.sym} 1000 5030 0 0 {name=p317 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 5000 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 4970 0 0 {name=p318 lab=D1}
C {lab_pin.sym} 1200 5030 0 0 {name=p319 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 5000 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 4970 0 0 {name=p320 lab=D2}
C {lab_pin.sym} 1400 5030 0 0 {name=p321 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 5000 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 4970 0 0 {name=p322 lab=DS}
C {lab_pin.sym} 1600 5030 0 0 {name=p323 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 5000 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 4970 0 0 {name=p324 lab=TAIL}
C {lab_pin.sym} 1800 5030 0 0 {name=p325 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 5000 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 4970 0 0 {name=p326 lab=STAIL}
C {lab_pin.sym} 2000 5030 0 0 {name=p327 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 5000 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 4970 0 0 {name=p328 lab=CLS}
C {lab_pin.sym} 2200 5030 0 0 {name=p329 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 5000 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 4970 0 0 {name=p330 lab=GB}
C {lab_pin.sym} 2400 5030 0 0 {name=p331 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 5000 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 4970 0 0 {name=p332 lab=SNP}
C {lab_pin.sym} 2600 5030 0 0 {name=p333 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 5000 0 0 {name=C38 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 4970 0 0 {name=p334 lab=TM}
C {lab_pin.sym} 2800 5030 0 0 {name=p335 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 5000 0 0 {name=C39 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 4970 0 0 {name=p364 lab=Z3}
C {lab_pin.sym} 3000 5030 0 0 {name=p365 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 5000 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 4970 0 0 {name=p366 lab=F}
C {lab_pin.sym} 3200 5030 0 0 {name=p367 lab=VSS}
