v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nartic_dcmp.sch          demodulator comparator with trim and CAL} -200 -1000 0 0 0.3 0.3 {}
T {input pair 20u/2u, weak inversion at 150 nA a side, about 1.5 mV sigma offset; tail M3 3 NB units} 0 -940 0 0 0.2 0.2 {}
T {load 8u/4u, low Vsg so A and B may sit within 0.1 V of VRECT} 480 -940 0 0 0.2 0.2 {}
T {R1 2.2 Mohm from X to Y in both modes: gain near 10, so a trial settles in 0.8 us at -40 C, and CAL meets the stage that data meets} 480 -610 0 0 0.2 0.2 {}
T {second stage: pair 8u/1u on its own n-well compares Y with X, so its threshold is Y = X; tail 4 PB units; each side is copied 1:2 into W} 800 -940 0 0 0.2 0.2 {}
T {VDD12 side mirror, lv 1u/2u into 2u/2u} 1600 -940 0 0 0.2 0.2 {}
T {output inverters on VDD12} 1920 -940 0 0 0.2 0.2 {}
T {DAC reference: 0.65 PB unit into 16 fingers of 1u/8u} 480 -440 0 0 0.2 0.2 {}
T {trim units: 1u/8u fingers, about 4 nA each; bits steer 1, 2, 4, 8 fingers to X (high) or Y (low); LSB 1.3 mV at -40 C, 1.8 mV at 27 C, 2.3 mV at 105 C} 800 -440 0 0 0.2 0.2 {}
T {trim inverters on VDD12} 1440 -440 0 0 0.2 0.2 {}
T {hysteresis: 4 and 5 unit fingers steered together by the output, +-8 mV at 27 C. In CAL the 4 go to X and the 5 to Y, half an LSB down, so the search ends within half an LSB of the offset that data meets} 0 60 0 0 0.2 0.2 {}
T {preset: 400 nA pulled from X while P is high} 640 60 0 0 0.2 0.2 {}
T {steering logic; CAL forces HXA and HYB high, HYA and HXB low} 800 60 0 0 0.2 0.2 {}
T {one-shot on the falling edge of CAL, about 3 us at 27 C: 4 Mohm rhigh into 1 pF} 0 560 0 0 0.2 0.2 {}
T {level shifter and input short; the PMOS half conducts at the strong-field input level, the NMOS half at the weak} 1120 560 0 0 0.2 0.2 {}
T {wire loads} 1920 560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -800 0 0 {name=p1 lab=VRECT}
C {iopin.sym} -200 -760 0 0 {name=p2 lab=VDD12}
C {ipin.sym} -200 -720 0 0 {name=p3 lab=A}
C {ipin.sym} -200 -680 0 0 {name=p4 lab=B}
C {ipin.sym} -200 -640 0 0 {name=p5 lab=PB}
C {ipin.sym} -200 -600 0 0 {name=p6 lab=NB}
C {ipin.sym} -200 -560 0 0 {name=p7 lab=CAL}
C {ipin.sym} -200 -520 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -200 -480 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -200 -440 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=TRIM3}
C {opin.sym} -200 -360 0 0 {name=p12 lab=CMP}
C {iopin.sym} -200 -320 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 -670 0 0 {name=l15 lab=T}
C {lab_pin.sym} -20 -700 0 0 {name=l16 lab=A}
C {lab_pin.sym} 20 -700 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -700 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -730 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 180 -670 0 0 {name=l19 lab=T}
C {lab_pin.sym} 140 -700 0 0 {name=l20 lab=B}
C {lab_pin.sym} 180 -700 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -700 0 0 {name=M3 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -730 0 0 {name=l22 lab=T}
C {lab_pin.sym} 340 -670 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 300 -700 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 340 -700 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -850 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -880 0 0 {name=l26 lab=VRECT}
C {lab_pin.sym} 500 -820 0 0 {name=l27 lab=X}
C {lab_pin.sym} 460 -850 0 0 {name=l28 lab=X}
C {lab_pin.sym} 500 -850 0 0 {name=l29 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -850 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -880 0 0 {name=l30 lab=VRECT}
C {lab_pin.sym} 660 -820 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 620 -850 0 0 {name=l32 lab=X}
C {lab_pin.sym} 660 -850 0 0 {name=l33 lab=VRECT}
C {sg13g2_pr/rhigh.sym} 640 -650 0 0 {name=R1 w=0.5e-6 l=810e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -680 0 0 {name=l34 lab=X}
C {lab_pin.sym} 640 -620 0 0 {name=l35 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -850 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -880 0 0 {name=l36 lab=VRECT}
C {lab_pin.sym} 980 -820 0 0 {name=l37 lab=S2}
C {lab_pin.sym} 940 -850 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 980 -850 0 0 {name=l39 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l40 lab=S2}
C {lab_pin.sym} 820 -670 0 0 {name=l41 lab=Z2}
C {lab_pin.sym} 780 -700 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 820 -700 0 0 {name=l43 lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -550 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -580 0 0 {name=l44 lab=Z2}
C {lab_pin.sym} 820 -520 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 780 -550 0 0 {name=l46 lab=Z2}
C {lab_pin.sym} 820 -550 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -550 0 0 {name=M9 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -580 0 0 {name=l48 lab=W}
C {lab_pin.sym} 980 -520 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 940 -550 0 0 {name=l50 lab=Z2}
C {lab_pin.sym} 980 -550 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -700 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -730 0 0 {name=l52 lab=S2}
C {lab_pin.sym} 1140 -670 0 0 {name=l53 lab=ZX2}
C {lab_pin.sym} 1100 -700 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1140 -700 0 0 {name=l55 lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -550 0 0 {name=M11 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -580 0 0 {name=l56 lab=ZX2}
C {lab_pin.sym} 1140 -520 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1100 -550 0 0 {name=l58 lab=ZX2}
C {lab_pin.sym} 1140 -550 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -550 0 0 {name=M12 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -580 0 0 {name=l60 lab=PV}
C {lab_pin.sym} 1300 -520 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1260 -550 0 0 {name=l62 lab=ZX2}
C {lab_pin.sym} 1300 -550 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -850 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -880 0 0 {name=l64 lab=VDD12}
C {lab_pin.sym} 1620 -820 0 0 {name=l65 lab=PV}
C {lab_pin.sym} 1580 -850 0 0 {name=l66 lab=PV}
C {lab_pin.sym} 1620 -850 0 0 {name=l67 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -850 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -880 0 0 {name=l68 lab=VDD12}
C {lab_pin.sym} 1780 -820 0 0 {name=l69 lab=W}
C {lab_pin.sym} 1740 -850 0 0 {name=l70 lab=PV}
C {lab_pin.sym} 1780 -850 0 0 {name=l71 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -850 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -880 0 0 {name=l72 lab=VDD12}
C {lab_pin.sym} 1940 -820 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 1900 -850 0 0 {name=l74 lab=W}
C {lab_pin.sym} 1940 -850 0 0 {name=l75 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -700 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -730 0 0 {name=l76 lab=QB}
C {lab_pin.sym} 1940 -670 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1900 -700 0 0 {name=l78 lab=W}
C {lab_pin.sym} 1940 -700 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -850 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -880 0 0 {name=l80 lab=VDD12}
C {lab_pin.sym} 2100 -820 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 2060 -850 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2100 -850 0 0 {name=l83 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -700 0 0 {name=M18 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l84 lab=Q}
C {lab_pin.sym} 2100 -670 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2060 -700 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 2100 -700 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -850 0 0 {name=M19 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -880 0 0 {name=l88 lab=VDD12}
C {lab_pin.sym} 2260 -820 0 0 {name=l89 lab=CMP}
C {lab_pin.sym} 2220 -850 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2260 -850 0 0 {name=l91 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -700 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -730 0 0 {name=l92 lab=CMP}
C {lab_pin.sym} 2260 -670 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2220 -700 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2260 -700 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -350 0 0 {name=M21 l=8u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -380 0 0 {name=l96 lab=VRECT}
C {lab_pin.sym} 500 -320 0 0 {name=l97 lab=DR}
C {lab_pin.sym} 460 -350 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 500 -350 0 0 {name=l99 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -200 0 0 {name=M22 l=8u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l100 lab=DR}
C {lab_pin.sym} 500 -170 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 460 -200 0 0 {name=l102 lab=DR}
C {lab_pin.sym} 500 -200 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M23 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l104 lab=N0}
C {lab_pin.sym} 820 -170 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l106 lab=DR}
C {lab_pin.sym} 820 -200 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -350 0 0 {name=M24 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l108 lab=X}
C {lab_pin.sym} 820 -320 0 0 {name=l109 lab=N0}
C {lab_pin.sym} 780 -350 0 0 {name=l110 lab=TRIM0}
C {lab_pin.sym} 820 -350 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=M25 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l112 lab=Y}
C {lab_pin.sym} 820 -20 0 0 {name=l113 lab=N0}
C {lab_pin.sym} 780 -50 0 0 {name=l114 lab=TB0}
C {lab_pin.sym} 820 -50 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -350 0 0 {name=M26 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -380 0 0 {name=l116 lab=VDD12}
C {lab_pin.sym} 1460 -320 0 0 {name=l117 lab=TB0}
C {lab_pin.sym} 1420 -350 0 0 {name=l118 lab=TRIM0}
C {lab_pin.sym} 1460 -350 0 0 {name=l119 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 0 {name=M27 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l120 lab=TB0}
C {lab_pin.sym} 1460 -170 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l122 lab=TRIM0}
C {lab_pin.sym} 1460 -200 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -200 0 0 {name=M28 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l124 lab=N1}
C {lab_pin.sym} 980 -170 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 940 -200 0 0 {name=l126 lab=DR}
C {lab_pin.sym} 980 -200 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -350 0 0 {name=M29 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l128 lab=X}
C {lab_pin.sym} 980 -320 0 0 {name=l129 lab=N1}
C {lab_pin.sym} 940 -350 0 0 {name=l130 lab=TRIM1}
C {lab_pin.sym} 980 -350 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -50 0 0 {name=M30 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l132 lab=Y}
C {lab_pin.sym} 980 -20 0 0 {name=l133 lab=N1}
C {lab_pin.sym} 940 -50 0 0 {name=l134 lab=TB1}
C {lab_pin.sym} 980 -50 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=M31 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=l136 lab=VDD12}
C {lab_pin.sym} 1620 -320 0 0 {name=l137 lab=TB1}
C {lab_pin.sym} 1580 -350 0 0 {name=l138 lab=TRIM1}
C {lab_pin.sym} 1620 -350 0 0 {name=l139 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l140 lab=TB1}
C {lab_pin.sym} 1620 -170 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1580 -200 0 0 {name=l142 lab=TRIM1}
C {lab_pin.sym} 1620 -200 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -200 0 0 {name=M33 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 0 {name=l144 lab=N2}
C {lab_pin.sym} 1140 -170 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1100 -200 0 0 {name=l146 lab=DR}
C {lab_pin.sym} 1140 -200 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -350 0 0 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -380 0 0 {name=l148 lab=X}
C {lab_pin.sym} 1140 -320 0 0 {name=l149 lab=N2}
C {lab_pin.sym} 1100 -350 0 0 {name=l150 lab=TRIM2}
C {lab_pin.sym} 1140 -350 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -50 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -80 0 0 {name=l152 lab=Y}
C {lab_pin.sym} 1140 -20 0 0 {name=l153 lab=N2}
C {lab_pin.sym} 1100 -50 0 0 {name=l154 lab=TB2}
C {lab_pin.sym} 1140 -50 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -350 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -380 0 0 {name=l156 lab=VDD12}
C {lab_pin.sym} 1780 -320 0 0 {name=l157 lab=TB2}
C {lab_pin.sym} 1740 -350 0 0 {name=l158 lab=TRIM2}
C {lab_pin.sym} 1780 -350 0 0 {name=l159 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -200 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 0 {name=l160 lab=TB2}
C {lab_pin.sym} 1780 -170 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1740 -200 0 0 {name=l162 lab=TRIM2}
C {lab_pin.sym} 1780 -200 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -200 0 0 {name=M38 l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l164 lab=N3}
C {lab_pin.sym} 1300 -170 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1260 -200 0 0 {name=l166 lab=DR}
C {lab_pin.sym} 1300 -200 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -350 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l168 lab=X}
C {lab_pin.sym} 1300 -320 0 0 {name=l169 lab=N3}
C {lab_pin.sym} 1260 -350 0 0 {name=l170 lab=TRIM3}
C {lab_pin.sym} 1300 -350 0 0 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -50 0 0 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 0 {name=l172 lab=Y}
C {lab_pin.sym} 1300 -20 0 0 {name=l173 lab=N3}
C {lab_pin.sym} 1260 -50 0 0 {name=l174 lab=TB3}
C {lab_pin.sym} 1300 -50 0 0 {name=l175 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -350 0 0 {name=M41 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -380 0 0 {name=l176 lab=VDD12}
C {lab_pin.sym} 1940 -320 0 0 {name=l177 lab=TB3}
C {lab_pin.sym} 1900 -350 0 0 {name=l178 lab=TRIM3}
C {lab_pin.sym} 1940 -350 0 0 {name=l179 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 0 {name=M42 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 0 {name=l180 lab=TB3}
C {lab_pin.sym} 1940 -170 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1900 -200 0 0 {name=l182 lab=TRIM3}
C {lab_pin.sym} 1940 -200 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M43 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l184 lab=NHA}
C {lab_pin.sym} 20 330 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l186 lab=DR}
C {lab_pin.sym} 20 300 0 0 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 300 0 0 {name=M44 l=8u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l188 lab=NHB}
C {lab_pin.sym} 180 330 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 140 300 0 0 {name=l190 lab=DR}
C {lab_pin.sym} 180 300 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M45 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l192 lab=X}
C {lab_pin.sym} 20 180 0 0 {name=l193 lab=NHA}
C {lab_pin.sym} -20 150 0 0 {name=l194 lab=HXA}
C {lab_pin.sym} 20 150 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 150 0 0 {name=M46 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l196 lab=Y}
C {lab_pin.sym} 180 180 0 0 {name=l197 lab=NHA}
C {lab_pin.sym} 140 150 0 0 {name=l198 lab=HYA}
C {lab_pin.sym} 180 150 0 0 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 150 0 0 {name=M47 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 120 0 0 {name=l200 lab=X}
C {lab_pin.sym} 340 180 0 0 {name=l201 lab=NHB}
C {lab_pin.sym} 300 150 0 0 {name=l202 lab=HXB}
C {lab_pin.sym} 340 150 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 150 0 0 {name=M48 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l204 lab=Y}
C {lab_pin.sym} 500 180 0 0 {name=l205 lab=NHB}
C {lab_pin.sym} 460 150 0 0 {name=l206 lab=HYB}
C {lab_pin.sym} 500 150 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=M49 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l208 lab=NP}
C {lab_pin.sym} 660 330 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l210 lab=NB}
C {lab_pin.sym} 660 300 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=M50 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 120 0 0 {name=l212 lab=X}
C {lab_pin.sym} 660 180 0 0 {name=l213 lab=NP}
C {lab_pin.sym} 620 150 0 0 {name=l214 lab=P}
C {lab_pin.sym} 660 150 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M51 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l216 lab=VDD12}
C {lab_pin.sym} 820 180 0 0 {name=l217 lab=S1}
C {lab_pin.sym} 780 150 0 0 {name=l218 lab=Q}
C {lab_pin.sym} 820 150 0 0 {name=l219 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l220 lab=S1}
C {lab_pin.sym} 820 330 0 0 {name=l221 lab=S}
C {lab_pin.sym} 780 300 0 0 {name=l222 lab=P}
C {lab_pin.sym} 820 300 0 0 {name=l223 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M53 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l224 lab=S}
C {lab_pin.sym} 820 480 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l226 lab=Q}
C {lab_pin.sym} 820 450 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 450 0 0 {name=M54 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l228 lab=S}
C {lab_pin.sym} 980 480 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 940 450 0 0 {name=l230 lab=P}
C {lab_pin.sym} 980 450 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 150 0 0 {name=M55 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 120 0 0 {name=l232 lab=VDD12}
C {lab_pin.sym} 1140 180 0 0 {name=l233 lab=SB}
C {lab_pin.sym} 1100 150 0 0 {name=l234 lab=S}
C {lab_pin.sym} 1140 150 0 0 {name=l235 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 450 0 0 {name=M56 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 420 0 0 {name=l236 lab=SB}
C {lab_pin.sym} 1140 480 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1100 450 0 0 {name=l238 lab=S}
C {lab_pin.sym} 1140 450 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 150 0 0 {name=M57 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 120 0 0 {name=l240 lab=VDD12}
C {lab_pin.sym} 1300 180 0 0 {name=l241 lab=HXA}
C {lab_pin.sym} 1260 150 0 0 {name=l242 lab=S}
C {lab_pin.sym} 1300 150 0 0 {name=l243 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 150 0 0 {name=M58 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=l244 lab=VDD12}
C {lab_pin.sym} 1460 180 0 0 {name=l245 lab=HXA}
C {lab_pin.sym} 1420 150 0 0 {name=l246 lab=CB}
C {lab_pin.sym} 1460 150 0 0 {name=l247 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=M59 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l248 lab=HXA}
C {lab_pin.sym} 1300 330 0 0 {name=l249 lab=H1}
C {lab_pin.sym} 1260 300 0 0 {name=l250 lab=S}
C {lab_pin.sym} 1300 300 0 0 {name=l251 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 450 0 0 {name=M60 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 420 0 0 {name=l252 lab=H1}
C {lab_pin.sym} 1300 480 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 1260 450 0 0 {name=l254 lab=CB}
C {lab_pin.sym} 1300 450 0 0 {name=l255 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=M61 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l256 lab=VDD12}
C {lab_pin.sym} 1620 180 0 0 {name=l257 lab=H2}
C {lab_pin.sym} 1580 150 0 0 {name=l258 lab=SB}
C {lab_pin.sym} 1620 150 0 0 {name=l259 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M62 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l260 lab=H2}
C {lab_pin.sym} 1620 330 0 0 {name=l261 lab=HYA}
C {lab_pin.sym} 1580 300 0 0 {name=l262 lab=CAL}
C {lab_pin.sym} 1620 300 0 0 {name=l263 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=M63 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l264 lab=HYA}
C {lab_pin.sym} 1620 480 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1580 450 0 0 {name=l266 lab=SB}
C {lab_pin.sym} 1620 450 0 0 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 450 0 0 {name=M64 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 420 0 0 {name=l268 lab=HYA}
C {lab_pin.sym} 1780 480 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 1740 450 0 0 {name=l270 lab=CAL}
C {lab_pin.sym} 1780 450 0 0 {name=l271 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 150 0 0 {name=M65 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 120 0 0 {name=l272 lab=VDD12}
C {lab_pin.sym} 1940 180 0 0 {name=l273 lab=H3}
C {lab_pin.sym} 1900 150 0 0 {name=l274 lab=S}
C {lab_pin.sym} 1940 150 0 0 {name=l275 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=M66 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l276 lab=H3}
C {lab_pin.sym} 1940 330 0 0 {name=l277 lab=HXB}
C {lab_pin.sym} 1900 300 0 0 {name=l278 lab=CAL}
C {lab_pin.sym} 1940 300 0 0 {name=l279 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 450 0 0 {name=M67 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 420 0 0 {name=l280 lab=HXB}
C {lab_pin.sym} 1940 480 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1900 450 0 0 {name=l282 lab=S}
C {lab_pin.sym} 1940 450 0 0 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 450 0 0 {name=M68 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 420 0 0 {name=l284 lab=HXB}
C {lab_pin.sym} 2100 480 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 2060 450 0 0 {name=l286 lab=CAL}
C {lab_pin.sym} 2100 450 0 0 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 150 0 0 {name=M69 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 120 0 0 {name=l288 lab=VDD12}
C {lab_pin.sym} 2260 180 0 0 {name=l289 lab=HYB}
C {lab_pin.sym} 2220 150 0 0 {name=l290 lab=SB}
C {lab_pin.sym} 2260 150 0 0 {name=l291 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=M70 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l292 lab=VDD12}
C {lab_pin.sym} 2420 180 0 0 {name=l293 lab=HYB}
C {lab_pin.sym} 2380 150 0 0 {name=l294 lab=CB}
C {lab_pin.sym} 2420 150 0 0 {name=l295 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=M71 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=l296 lab=HYB}
C {lab_pin.sym} 2260 330 0 0 {name=l297 lab=H4}
C {lab_pin.sym} 2220 300 0 0 {name=l298 lab=SB}
C {lab_pin.sym} 2260 300 0 0 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 450 0 0 {name=M72 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 420 0 0 {name=l300 lab=H4}
C {lab_pin.sym} 2260 480 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 2220 450 0 0 {name=l302 lab=CB}
C {lab_pin.sym} 2260 450 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M73 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l304 lab=VDD12}
C {lab_pin.sym} 20 680 0 0 {name=l305 lab=CB}
C {lab_pin.sym} -20 650 0 0 {name=l306 lab=CAL}
C {lab_pin.sym} 20 650 0 0 {name=l307 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M74 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l308 lab=CB}
C {lab_pin.sym} 20 830 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l310 lab=CAL}
C {lab_pin.sym} 20 800 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/rhigh.sym} 160 650 0 0 {name=R2 w=0.5e-6 l=1470e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 620 0 0 {name=l312 lab=CB}
C {lab_pin.sym} 160 680 0 0 {name=l313 lab=CD}
C {sg13g2_pr/cap_cmim.sym} 160 800 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l314 lab=CD}
C {lab_pin.sym} 160 830 0 0 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 650 0 0 {name=M75 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 620 0 0 {name=l316 lab=VDD12}
C {lab_pin.sym} 340 680 0 0 {name=l317 lab=CD1}
C {lab_pin.sym} 300 650 0 0 {name=l318 lab=CD}
C {lab_pin.sym} 340 650 0 0 {name=l319 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M76 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l320 lab=CD1}
C {lab_pin.sym} 340 830 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 300 800 0 0 {name=l322 lab=CD}
C {lab_pin.sym} 340 800 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 650 0 0 {name=M77 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l324 lab=VDD12}
C {lab_pin.sym} 500 680 0 0 {name=l325 lab=CD2}
C {lab_pin.sym} 460 650 0 0 {name=l326 lab=CD1}
C {lab_pin.sym} 500 650 0 0 {name=l327 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M78 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l328 lab=CD2}
C {lab_pin.sym} 500 830 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 460 800 0 0 {name=l330 lab=CD1}
C {lab_pin.sym} 500 800 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 650 0 0 {name=M79 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 620 0 0 {name=l332 lab=VDD12}
C {lab_pin.sym} 660 680 0 0 {name=l333 lab=P1}
C {lab_pin.sym} 620 650 0 0 {name=l334 lab=CAL}
C {lab_pin.sym} 660 650 0 0 {name=l335 lab=VDD12}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=M80 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l336 lab=P1}
C {lab_pin.sym} 660 830 0 0 {name=l337 lab=P}
C {lab_pin.sym} 620 800 0 0 {name=l338 lab=CD2}
C {lab_pin.sym} 660 800 0 0 {name=l339 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M81 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l340 lab=P}
C {lab_pin.sym} 820 830 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l342 lab=CAL}
C {lab_pin.sym} 820 800 0 0 {name=l343 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M82 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l344 lab=P}
C {lab_pin.sym} 980 830 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 940 800 0 0 {name=l346 lab=CD2}
C {lab_pin.sym} 980 800 0 0 {name=l347 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 800 0 0 {name=M83 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l348 lab=LSA}
C {lab_pin.sym} 1140 830 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 1100 800 0 0 {name=l350 lab=CAL}
C {lab_pin.sym} 1140 800 0 0 {name=l351 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 800 0 0 {name=M84 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l352 lab=LSB}
C {lab_pin.sym} 1300 830 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 1260 800 0 0 {name=l354 lab=CB}
C {lab_pin.sym} 1300 800 0 0 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 650 0 0 {name=M85 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 620 0 0 {name=l356 lab=VRECT}
C {lab_pin.sym} 1140 680 0 0 {name=l357 lab=LSA}
C {lab_pin.sym} 1100 650 0 0 {name=l358 lab=LSB}
C {lab_pin.sym} 1140 650 0 0 {name=l359 lab=VRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 650 0 0 {name=M86 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l360 lab=VRECT}
C {lab_pin.sym} 1300 680 0 0 {name=l361 lab=LSB}
C {lab_pin.sym} 1260 650 0 0 {name=l362 lab=LSA}
C {lab_pin.sym} 1300 650 0 0 {name=l363 lab=VRECT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=M87 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l364 lab=A}
C {lab_pin.sym} 1460 830 0 0 {name=l365 lab=B}
C {lab_pin.sym} 1420 800 0 0 {name=l366 lab=LSB}
C {lab_pin.sym} 1460 800 0 0 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 650 0 0 {name=M88 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l368 lab=A}
C {lab_pin.sym} 1460 680 0 0 {name=l369 lab=B}
C {lab_pin.sym} 1420 650 0 0 {name=l370 lab=LSA}
C {lab_pin.sym} 1460 650 0 0 {name=l371 lab=VRECT}
C {sg13g2_pr/cap_cpara.sym} 1920 650 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l372 lab=X}
C {lab_pin.sym} 1920 680 0 0 {name=l373 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 650 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 620 0 0 {name=l374 lab=Y}
C {lab_pin.sym} 2000 680 0 0 {name=l375 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 650 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2080 620 0 0 {name=l376 lab=W}
C {lab_pin.sym} 2080 680 0 0 {name=l377 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 650 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2160 620 0 0 {name=l378 lab=DR}
C {lab_pin.sym} 2160 680 0 0 {name=l379 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 650 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2240 620 0 0 {name=l380 lab=T}
C {lab_pin.sym} 2240 680 0 0 {name=l381 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2320 650 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2320 620 0 0 {name=l382 lab=S2}
C {lab_pin.sym} 2320 680 0 0 {name=l383 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 650 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 620 0 0 {name=l384 lab=Z2}
C {lab_pin.sym} 2400 680 0 0 {name=l385 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2480 650 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2480 620 0 0 {name=l386 lab=ZX2}
C {lab_pin.sym} 2480 680 0 0 {name=l387 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2560 650 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2560 620 0 0 {name=l388 lab=PV}
C {lab_pin.sym} 2560 680 0 0 {name=l389 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 800 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l390 lab=N0}
C {lab_pin.sym} 1920 830 0 0 {name=l391 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l392 lab=N1}
C {lab_pin.sym} 2000 830 0 0 {name=l393 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 800 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 770 0 0 {name=l394 lab=N2}
C {lab_pin.sym} 2080 830 0 0 {name=l395 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 800 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l396 lab=N3}
C {lab_pin.sym} 2160 830 0 0 {name=l397 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 800 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 770 0 0 {name=l398 lab=NHA}
C {lab_pin.sym} 2240 830 0 0 {name=l399 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2320 800 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l400 lab=NHB}
C {lab_pin.sym} 2320 830 0 0 {name=l401 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l402 lab=NP}
C {lab_pin.sym} 2400 830 0 0 {name=l403 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 950 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 920 0 0 {name=l404 lab=Q}
C {lab_pin.sym} 1920 980 0 0 {name=l405 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 950 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 920 0 0 {name=l406 lab=QB}
C {lab_pin.sym} 2000 980 0 0 {name=l407 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 950 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2080 920 0 0 {name=l408 lab=S}
C {lab_pin.sym} 2080 980 0 0 {name=l409 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 950 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 920 0 0 {name=l410 lab=SB}
C {lab_pin.sym} 2160 980 0 0 {name=l411 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 950 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2240 920 0 0 {name=l412 lab=HXA}
C {lab_pin.sym} 2240 980 0 0 {name=l413 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2320 950 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2320 920 0 0 {name=l414 lab=HYA}
C {lab_pin.sym} 2320 980 0 0 {name=l415 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 950 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 920 0 0 {name=l416 lab=HXB}
C {lab_pin.sym} 2400 980 0 0 {name=l417 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2480 950 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2480 920 0 0 {name=l418 lab=HYB}
C {lab_pin.sym} 2480 980 0 0 {name=l419 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2560 950 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2560 920 0 0 {name=l420 lab=P}
C {lab_pin.sym} 2560 980 0 0 {name=l421 lab=VSS}
