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
T {isolated p-wells, 36 x 30 um inside a ring at VRECT} 1280 -60 0 0 0.2 0.2 {}
T {cascodes hold MRS within 3.3 V when GA is lifted} 480 140 0 0 0.2 0.2 {}
T {bleed, holds GA at its pin with no field (9 nA leakage at fast)} 880 140 0 0 0.2 0.2 {}
T {lift reference} 1680 240 0 0 0.3 0.3 {}
T {60 nA a branch at 2 V; MFR and MF alike, MDR and MDS alike} 1780 340 0 0 0.2 0.2 {}
T {MDR and MDS: MN3 density at its own L, lift 0.43 V at 2 V} 1780 600 0 0 0.2 0.2 {}
T {well switches: to the pin below VRECT less a threshold, to VRECT once GA lifts} 1680 -60 0 0 0.2 0.2 {}
T {5.4 pF, five times the well, so it follows the pin between the switches} 2480 -100 0 0 0.2 0.2 {}
T {replica 1:100 in the switch p-well, source at IBR} 880 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CWA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l35 lab=GA}
C {lab_pin.sym} 1300 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l37 lab=GB}
C {lab_pin.sym} 1400 430 0 0 {name=l38 lab=VSS}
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
T {limiter} 0 1800 0 0 0.3 0.3 {}
T {antenna peak, threshold-compensated: AP sits a few tens of mV under the higher pin, VLIM supplies the limiter} 80 1880 0 0 0.2 0.2 {}
T {peak switch from LA} 40 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2000 0 0 {name=MPK1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 0 {name=lm1 lab=LA}
C {lab_pin.sym} 80 2000 0 0 {name=lm2 lab=GP}
C {lab_pin.sym} 120 2030 0 0 {name=lm3 lab=AP}
C {lab_pin.sym} 120 2000 0 0 {name=lm4 lab=AP}
T {peak switch from LB} 300 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2000 0 0 {name=MPK2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1970 0 0 {name=lm5 lab=LB}
C {lab_pin.sym} 340 2000 0 0 {name=lm6 lab=GP}
C {lab_pin.sym} 380 2030 0 0 {name=lm7 lab=AP}
C {lab_pin.sym} 380 2000 0 0 {name=lm8 lab=AP}
T {replica, one Vsg under AP} 560 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2000 0 0 {name=MPK3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 0 {name=lm9 lab=AP}
C {lab_pin.sym} 600 2000 0 0 {name=lm10 lab=GP}
C {lab_pin.sym} 640 2030 0 0 {name=lm11 lab=GP}
C {lab_pin.sym} 640 2000 0 0 {name=lm12 lab=AP}
T {10 Mohm, 0.2 uA replica bias} 820 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 880 2000 0 0 {name=RGP w=0.5e-6 l=3675e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1970 0 0 {name=lm13 lab=GP}
C {lab_pin.sym} 880 2030 0 0 {name=lm14 lab=VSS}
T {0.34 pF hold} 1080 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2000 0 0 {name=CAP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 0 {name=lm15 lab=AP}
C {lab_pin.sym} 1140 2030 0 0 {name=lm16 lab=VSS}
T {supply switch from LA} 1340 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2000 0 0 {name=MPK4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=lm17 lab=LA}
C {lab_pin.sym} 1380 2000 0 0 {name=lm18 lab=GP}
C {lab_pin.sym} 1420 2030 0 0 {name=lm19 lab=VLIM}
C {lab_pin.sym} 1420 2000 0 0 {name=lm20 lab=VLIM}
T {supply switch from LB} 1600 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2000 0 0 {name=MPK5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 0 {name=lm21 lab=LB}
C {lab_pin.sym} 1640 2000 0 0 {name=lm22 lab=GP}
C {lab_pin.sym} 1680 2030 0 0 {name=lm23 lab=VLIM}
C {lab_pin.sym} 1680 2000 0 0 {name=lm24 lab=VLIM}
T {3 pF: the limiter's own supply, 0.2 V under the peak} 1860 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2000 0 0 {name=CVL model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1970 0 0 {name=lm25 lab=VLIM}
C {lab_pin.sym} 1920 2030 0 0 {name=lm26 lab=VSS}
T {divider: TAP at VREF06 with AP at 2.73 V, the antenna peak near 3.05 V; CFF keeps the divider fast} 80 2140 0 0 0.2 0.2 {}
T {2.8 Mohm} 40 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 2260 0 0 {name=RD1 w=0.5e-6 l=1045e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2230 0 0 {name=lm27 lab=AP}
C {lab_pin.sym} 100 2290 0 0 {name=lm28 lab=TAPD}
T {0.66 Mohm: TAPD at VREF06 with AP at 1.7 V} 300 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 2260 0 0 {name=RD3 w=0.5e-6 l=242e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2230 0 0 {name=lm29 lab=TAPD}
C {lab_pin.sym} 360 2290 0 0 {name=lm30 lab=TAP}
T {0.98 Mohm} 560 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 620 2260 0 0 {name=RD2 w=0.5e-6 l=362e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2230 0 0 {name=lm31 lab=TAP}
C {lab_pin.sym} 620 2290 0 0 {name=lm32 lab=VSS}
T {0.1 pF, divider zero near 0.5 MHz} 820 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 2260 0 0 {name=CFF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 2230 0 0 {name=lm33 lab=AP}
C {lab_pin.sym} 880 2290 0 0 {name=lm34 lab=TAP}
T {input pair, tail from VLIM through RT; PBL biases the ratchet} 80 2400 0 0 0.2 0.2 {}
T {bias diode, reference for PBL} 40 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2520 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=lm35 lab=VLIM}
C {lab_pin.sym} 80 2520 0 0 {name=lm36 lab=PBL}
C {lab_pin.sym} 120 2550 0 0 {name=lm37 lab=PBL}
C {lab_pin.sym} 120 2520 0 0 {name=lm38 lab=VLIM}
T {2.7 Mohm, 0.7 uA at the level} 300 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 2520 0 0 {name=RPB w=0.5e-6 l=1000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2490 0 0 {name=lm39 lab=PBL}
C {lab_pin.sym} 360 2550 0 0 {name=lm40 lab=VSS}
T {0.41 Mohm: 2 uA at slow, 4 uA at fast} 560 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 620 2520 0 0 {name=RT w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2490 0 0 {name=lm41 lab=VLIM}
C {lab_pin.sym} 620 2550 0 0 {name=lm42 lab=CS}
T {pair, weak inversion} 820 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2520 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2490 0 0 {name=lm43 lab=CS}
C {lab_pin.sym} 860 2520 0 0 {name=lm44 lab=TAP}
C {lab_pin.sym} 900 2550 0 0 {name=lm45 lab=NM}
C {lab_pin.sym} 900 2520 0 0 {name=lm46 lab=VLIM}
T {pair, weak inversion} 1080 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2520 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2490 0 0 {name=lm47 lab=CS}
C {lab_pin.sym} 1120 2520 0 0 {name=lm48 lab=VREF06}
C {lab_pin.sym} 1160 2550 0 0 {name=lm49 lab=O1}
C {lab_pin.sym} 1160 2520 0 0 {name=lm50 lab=VLIM}
T {mirror load} 1340 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2520 0 0 {name=MM3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 0 {name=lm51 lab=NM}
C {lab_pin.sym} 1380 2520 0 0 {name=lm52 lab=NM}
C {lab_pin.sym} 1420 2550 0 0 {name=lm53 lab=VSS}
C {lab_pin.sym} 1420 2520 0 0 {name=lm54 lab=VSS}
T {mirror load} 1600 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2520 0 0 {name=MM4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2490 0 0 {name=lm55 lab=O1}
C {lab_pin.sym} 1640 2520 0 0 {name=lm56 lab=NM}
C {lab_pin.sym} 1680 2550 0 0 {name=lm57 lab=VSS}
C {lab_pin.sym} 1680 2520 0 0 {name=lm58 lab=VSS}
T {output diode: the excess current, zero at the level} 1860 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2520 0 0 {name=MOL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2490 0 0 {name=lm59 lab=O1}
C {lab_pin.sym} 1900 2520 0 0 {name=lm60 lab=O1}
C {lab_pin.sym} 1940 2550 0 0 {name=lm61 lab=VSS}
C {lab_pin.sym} 1940 2520 0 0 {name=lm62 lab=VSS}
T {fast clamp: ten times the amplifier's excess current drives the shunt gate} 80 2660 0 0 0.2 0.2 {}
T {x10 of MOL} 40 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2780 0 0 {name=MM5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2750 0 0 {name=lm63 lab=PD}
C {lab_pin.sym} 80 2780 0 0 {name=lm64 lab=O1}
C {lab_pin.sym} 120 2810 0 0 {name=lm65 lab=VSS}
C {lab_pin.sym} 120 2780 0 0 {name=lm66 lab=VSS}
T {gate mirror input, long against the supply ripple} 300 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2780 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2750 0 0 {name=lm67 lab=VLIM}
C {lab_pin.sym} 340 2780 0 0 {name=lm68 lab=PD}
C {lab_pin.sym} 380 2810 0 0 {name=lm69 lab=PD}
C {lab_pin.sym} 380 2780 0 0 {name=lm70 lab=VLIM}
T {gate mirror output} 560 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2780 0 0 {name=MPM l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2750 0 0 {name=lm71 lab=VLIM}
C {lab_pin.sym} 600 2780 0 0 {name=lm72 lab=PD}
C {lab_pin.sym} 640 2810 0 0 {name=lm73 lab=SG}
C {lab_pin.sym} 640 2780 0 0 {name=lm74 lab=VLIM}
T {gate diode, 1:8900 of the shunt} 820 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2780 0 0 {name=MDG l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2750 0 0 {name=lm75 lab=SG}
C {lab_pin.sym} 860 2780 0 0 {name=lm76 lab=SG}
C {lab_pin.sym} 900 2810 0 0 {name=lm77 lab=VSS}
C {lab_pin.sym} 900 2780 0 0 {name=lm78 lab=VSS}
T {0.5 Mohm: gate pole near 0.8 MHz} 1080 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1140 2780 0 0 {name=RDG w=0.5e-6 l=184e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2750 0 0 {name=lm79 lab=SG}
C {lab_pin.sym} 1140 2810 0 0 {name=lm80 lab=VSS}
T {1 pF against the antenna coupling} 1340 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2780 0 0 {name=CSG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2750 0 0 {name=lm81 lab=SG}
C {lab_pin.sym} 1400 2810 0 0 {name=lm82 lab=VSS}
T {kick from the antenna peak, above about 1 V/us only} 80 2920 0 0 0.2 0.2 {}
T {2 pF: 2 uA per V/us} 40 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 3040 0 0 {name=CK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 3010 0 0 {name=lm83 lab=VLIM}
C {lab_pin.sym} 100 3070 0 0 {name=lm84 lab=SK}
T {kick diode} 300 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3040 0 0 {name=MDK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3010 0 0 {name=lm85 lab=SK}
C {lab_pin.sym} 340 3040 0 0 {name=lm86 lab=SK}
C {lab_pin.sym} 380 3070 0 0 {name=lm87 lab=VSS}
C {lab_pin.sym} 380 3040 0 0 {name=lm88 lab=VSS}
T {absorbs the first 1 to 3 uA} 560 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3040 0 0 {name=MKT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3010 0 0 {name=lm89 lab=SK}
C {lab_pin.sym} 600 3040 0 0 {name=lm90 lab=KTB}
C {lab_pin.sym} 640 3070 0 0 {name=lm91 lab=VSS}
C {lab_pin.sym} 640 3040 0 0 {name=lm92 lab=VSS}
T {0.7 Mohm from VLIM, alive before the tail} 820 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 880 3040 0 0 {name=RKT w=0.5e-6 l=257e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 3010 0 0 {name=lm93 lab=VLIM}
C {lab_pin.sym} 880 3070 0 0 {name=lm94 lab=KTB}
T {threshold reference} 1080 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3040 0 0 {name=MKTD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3010 0 0 {name=lm95 lab=KTB}
C {lab_pin.sym} 1120 3040 0 0 {name=lm96 lab=KTB}
C {lab_pin.sym} 1160 3070 0 0 {name=lm97 lab=VSS}
C {lab_pin.sym} 1160 3040 0 0 {name=lm98 lab=VSS}
T {x2 of the excess} 1340 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3040 0 0 {name=MKM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3010 0 0 {name=lm99 lab=KP}
C {lab_pin.sym} 1380 3040 0 0 {name=lm100 lab=SK}
C {lab_pin.sym} 1420 3070 0 0 {name=lm101 lab=VSS}
C {lab_pin.sym} 1420 3040 0 0 {name=lm102 lab=VSS}
T {kick mirror input} 1600 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 3040 0 0 {name=MKPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 3010 0 0 {name=lm103 lab=VLIM}
C {lab_pin.sym} 1640 3040 0 0 {name=lm104 lab=KP}
C {lab_pin.sym} 1680 3070 0 0 {name=lm105 lab=KP}
C {lab_pin.sym} 1680 3040 0 0 {name=lm106 lab=VLIM}
T {x4 into the gate} 1860 3090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3040 0 0 {name=MKPM l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3010 0 0 {name=lm107 lab=VLIM}
C {lab_pin.sym} 1900 3040 0 0 {name=lm108 lab=KP}
C {lab_pin.sym} 1940 3070 0 0 {name=lm109 lab=SG}
C {lab_pin.sym} 1940 3040 0 0 {name=lm110 lab=VLIM}
T {held current: SGH on CH sets most of the gate drive and does not move in a pause} 80 3180 0 0 0.2 0.2 {}
T {held drive into the gate mirror} 40 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3300 0 0 {name=MNH l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3270 0 0 {name=lm111 lab=PD}
C {lab_pin.sym} 80 3300 0 0 {name=lm112 lab=SGH}
C {lab_pin.sym} 120 3330 0 0 {name=lm113 lab=SH}
C {lab_pin.sym} 120 3300 0 0 {name=lm114 lab=VSS}
T {0.25 Mohm degeneration, 4 uA in 1 V} 300 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 3300 0 0 {name=RSH w=0.5e-6 l=92e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3270 0 0 {name=lm115 lab=SH}
C {lab_pin.sym} 360 3330 0 0 {name=lm116 lab=VSS}
T {1.9 pF hold} 560 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 3300 0 0 {name=CH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=lm117 lab=SGH}
C {lab_pin.sym} 620 3330 0 0 {name=lm118 lab=VSS}
T {leak only while the clamp drives (O1): none in a pause} 820 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 3300 0 0 {name=MLK l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3270 0 0 {name=lm119 lab=SGH}
C {lab_pin.sym} 860 3300 0 0 {name=lm120 lab=O1}
C {lab_pin.sym} 900 3330 0 0 {name=lm121 lab=VSS}
C {lab_pin.sym} 900 3300 0 0 {name=lm122 lab=VSS}
T {ratchet: charges SGH from the clamp current until the clamp idles} 80 3440 0 0 0.2 0.2 {}
T {copy of the clamp current} 40 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3560 0 0 {name=MM5C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3530 0 0 {name=lm123 lab=XS}
C {lab_pin.sym} 80 3560 0 0 {name=lm124 lab=O1}
C {lab_pin.sym} 120 3590 0 0 {name=lm125 lab=VSS}
C {lab_pin.sym} 120 3560 0 0 {name=lm126 lab=VSS}
T {150 nA threshold} 300 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 3560 0 0 {name=MPTH l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3530 0 0 {name=lm127 lab=VLIM}
C {lab_pin.sym} 340 3560 0 0 {name=lm128 lab=PBL}
C {lab_pin.sym} 380 3590 0 0 {name=lm129 lab=XS}
C {lab_pin.sym} 380 3560 0 0 {name=lm130 lab=VLIM}
T {excess above the threshold} 560 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3560 0 0 {name=MPX l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3530 0 0 {name=lm131 lab=VLIM}
C {lab_pin.sym} 600 3560 0 0 {name=lm132 lab=XS}
C {lab_pin.sym} 640 3590 0 0 {name=lm133 lab=XS}
C {lab_pin.sym} 640 3560 0 0 {name=lm134 lab=VLIM}
T {fast ratchet, half the excess} 820 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3560 0 0 {name=MPXM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3530 0 0 {name=lm135 lab=VLIM}
C {lab_pin.sym} 860 3560 0 0 {name=lm136 lab=XS}
C {lab_pin.sym} 900 3590 0 0 {name=lm137 lab=SGH}
C {lab_pin.sym} 900 3560 0 0 {name=lm138 lab=VLIM}
T {copy of MOL} 1080 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3560 0 0 {name=MM5B l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3530 0 0 {name=lm139 lab=PR}
C {lab_pin.sym} 1120 3560 0 0 {name=lm140 lab=O1}
C {lab_pin.sym} 1160 3590 0 0 {name=lm141 lab=VSS}
C {lab_pin.sym} 1160 3560 0 0 {name=lm142 lab=VSS}
T {slow ratchet input} 1340 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3560 0 0 {name=MPRD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3530 0 0 {name=lm143 lab=VLIM}
C {lab_pin.sym} 1380 3560 0 0 {name=lm144 lab=PR}
C {lab_pin.sym} 1420 3590 0 0 {name=lm145 lab=PR}
C {lab_pin.sym} 1420 3560 0 0 {name=lm146 lab=VLIM}
T {slow ratchet, 1/5 of the clamp} 1600 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 3560 0 0 {name=MPR l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 3530 0 0 {name=lm147 lab=VLIM}
C {lab_pin.sym} 1640 3560 0 0 {name=lm148 lab=PR}
C {lab_pin.sym} 1680 3590 0 0 {name=lm149 lab=RL1}
C {lab_pin.sym} 1680 3560 0 0 {name=lm150 lab=VLIM}
T {limit, 1/4 of the tail} 1860 3610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3560 0 0 {name=MPL l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3530 0 0 {name=lm151 lab=RL1}
C {lab_pin.sym} 1900 3560 0 0 {name=lm152 lab=PBL}
C {lab_pin.sym} 1940 3590 0 0 {name=lm153 lab=SGH}
C {lab_pin.sym} 1940 3560 0 0 {name=lm154 lab=VLIM}
T {hold window: MT1 clears T above the level; a 10% pause does not fill it} 80 3700 0 0 0.2 0.2 {}
T {reference diode} 40 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3820 0 0 {name=MTD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3790 0 0 {name=lm155 lab=TD}
C {lab_pin.sym} 80 3820 0 0 {name=lm156 lab=TD}
C {lab_pin.sym} 120 3850 0 0 {name=lm157 lab=VSS}
C {lab_pin.sym} 120 3820 0 0 {name=lm158 lab=VSS}
T {4 times the reference: outweighs T's charge down to 10% below the level} 300 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3820 0 0 {name=MT1 l=2u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3790 0 0 {name=lm159 lab=T}
C {lab_pin.sym} 340 3820 0 0 {name=lm160 lab=TD}
C {lab_pin.sym} 380 3850 0 0 {name=lm161 lab=VSS}
C {lab_pin.sym} 380 3820 0 0 {name=lm162 lab=VSS}
T {1.5 pF: the window of a deeper drop} 560 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 3820 0 0 {name=CT model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 3790 0 0 {name=lm163 lab=T}
C {lab_pin.sym} 620 3850 0 0 {name=lm164 lab=VSS}
T {window comparator, on VRECT} 820 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3820 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3790 0 0 {name=lm165 lab=VRECT}
C {lab_pin.sym} 860 3820 0 0 {name=lm166 lab=T}
C {lab_pin.sym} 900 3850 0 0 {name=lm167 lab=TB}
C {lab_pin.sym} 900 3820 0 0 {name=lm168 lab=VRECT}
T {window comparator} 1080 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3820 0 0 {name=MI1N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3790 0 0 {name=lm169 lab=TB}
C {lab_pin.sym} 1120 3820 0 0 {name=lm170 lab=T}
C {lab_pin.sym} 1160 3850 0 0 {name=lm171 lab=VSS}
C {lab_pin.sym} 1160 3820 0 0 {name=lm172 lab=VSS}
T {window expired} 1340 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3820 0 0 {name=MI2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3790 0 0 {name=lm173 lab=VRECT}
C {lab_pin.sym} 1380 3820 0 0 {name=lm174 lab=TB}
C {lab_pin.sym} 1420 3850 0 0 {name=lm175 lab=EXP}
C {lab_pin.sym} 1420 3820 0 0 {name=lm176 lab=VRECT}
T {window expired} 1600 3870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 3820 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3790 0 0 {name=lm177 lab=EXP}
C {lab_pin.sym} 1640 3820 0 0 {name=lm178 lab=TB}
C {lab_pin.sym} 1680 3850 0 0 {name=lm179 lab=VSS}
C {lab_pin.sym} 1680 3820 0 0 {name=lm180 lab=VSS}
T {window, from VRECT, which outlasts a collapsed antenna: T charges while the antenna sits under the level} 80 3960 0 0 0.2 0.2 {}
T {2 Mohm: 0.5 uA at 2.7 V} 40 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 4080 0 0 {name=RTW w=0.5e-6 l=734e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4050 0 0 {name=lm181 lab=VRECT}
C {lab_pin.sym} 100 4110 0 0 {name=lm182 lab=CSW}
T {window reference} 300 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 4080 0 0 {name=MP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4050 0 0 {name=lm183 lab=CSW}
C {lab_pin.sym} 340 4080 0 0 {name=lm184 lab=VREF06}
C {lab_pin.sym} 380 4110 0 0 {name=lm185 lab=TD}
C {lab_pin.sym} 380 4080 0 0 {name=lm186 lab=VRECT}
T {window charge under the level} 560 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 4080 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4050 0 0 {name=lm187 lab=CSW}
C {lab_pin.sym} 600 4080 0 0 {name=lm188 lab=TAP}
C {lab_pin.sym} 640 4110 0 0 {name=lm189 lab=T}
C {lab_pin.sym} 640 4080 0 0 {name=lm190 lab=VRECT}
T {release current, grows with the error} 820 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 4080 0 0 {name=MP5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4050 0 0 {name=lm191 lab=CSW}
C {lab_pin.sym} 860 4080 0 0 {name=lm192 lab=TAP}
C {lab_pin.sym} 900 4110 0 0 {name=lm193 lab=RD4}
C {lab_pin.sym} 900 4080 0 0 {name=lm194 lab=VRECT}
T {deep release, on a tail of its own: the antenna under 60% of the level clears the hold, and MHY keeps it clearing to about 85% of it, where the amplifier sees TAP again} 80 4220 0 0 0.2 0.2 {}
T {2 Mohm: 0.5 uA at 2.7 V} 40 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 4340 0 0 {name=RTD w=0.5e-6 l=734e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4310 0 0 {name=lm195 lab=VRECT}
C {lab_pin.sym} 100 4370 0 0 {name=lm196 lab=CSD}
T {deep pair} 300 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 4340 0 0 {name=MP6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4310 0 0 {name=lm197 lab=CSD}
C {lab_pin.sym} 340 4340 0 0 {name=lm198 lab=TAPD}
C {lab_pin.sym} 380 4370 0 0 {name=lm199 lab=DD}
C {lab_pin.sym} 380 4340 0 0 {name=lm200 lab=VRECT}
T {deep pair} 560 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 4340 0 0 {name=MP7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4310 0 0 {name=lm201 lab=CSD}
C {lab_pin.sym} 600 4340 0 0 {name=lm202 lab=VREF06}
C {lab_pin.sym} 640 4370 0 0 {name=lm203 lab=VSS}
C {lab_pin.sym} 640 4340 0 0 {name=lm204 lab=VRECT}
T {deep current} 820 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 4340 0 0 {name=MDD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4310 0 0 {name=lm205 lab=DD}
C {lab_pin.sym} 860 4340 0 0 {name=lm206 lab=DD}
C {lab_pin.sym} 900 4370 0 0 {name=lm207 lab=VSS}
C {lab_pin.sym} 900 4340 0 0 {name=lm208 lab=VSS}
T {x4, empties CH in about 1 us} 1080 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 4340 0 0 {name=MDRL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4310 0 0 {name=lm209 lab=SGH}
C {lab_pin.sym} 1120 4340 0 0 {name=lm210 lab=DD}
C {lab_pin.sym} 1160 4370 0 0 {name=lm211 lab=VSS}
C {lab_pin.sym} 1160 4340 0 0 {name=lm212 lab=VSS}
T {half of MDD: at most 0.3 uA off TAPD while clearing} 1340 4390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4340 0 0 {name=MHY l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4310 0 0 {name=lm213 lab=TAPD}
C {lab_pin.sym} 1380 4340 0 0 {name=lm214 lab=DD}
C {lab_pin.sym} 1420 4370 0 0 {name=lm215 lab=VSS}
C {lab_pin.sym} 1420 4340 0 0 {name=lm216 lab=VSS}
T {release after the window, in proportion to the error} 80 4480 0 0 0.2 0.2 {}
T {error current} 40 4650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4600 0 0 {name=MR4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4570 0 0 {name=lm217 lab=RD4}
C {lab_pin.sym} 80 4600 0 0 {name=lm218 lab=RD4}
C {lab_pin.sym} 120 4630 0 0 {name=lm219 lab=VSS}
C {lab_pin.sym} 120 4600 0 0 {name=lm220 lab=VSS}
T {release switch} 300 4650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 4600 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4570 0 0 {name=lm221 lab=SGH}
C {lab_pin.sym} 340 4600 0 0 {name=lm222 lab=EXP}
C {lab_pin.sym} 380 4630 0 0 {name=lm223 lab=RR}
C {lab_pin.sym} 380 4600 0 0 {name=lm224 lab=VSS}
T {x10 of the error current} 560 4650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 4600 0 0 {name=MRI l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4570 0 0 {name=lm225 lab=RR}
C {lab_pin.sym} 600 4600 0 0 {name=lm226 lab=RD4}
C {lab_pin.sym} 640 4630 0 0 {name=lm227 lab=VSS}
C {lab_pin.sym} 640 4600 0 0 {name=lm228 lab=VSS}
T {shunt 1000 um, 23 mA peak; replica 1:9000 on a filtered gate} 80 4740 0 0 0.2 0.2 {}
T {symmetric shunt} 40 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4860 0 0 {name=MSH l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4830 0 0 {name=lm229 lab=LA}
C {lab_pin.sym} 80 4860 0 0 {name=lm230 lab=SG}
C {lab_pin.sym} 120 4890 0 0 {name=lm231 lab=LB}
C {lab_pin.sym} 120 4860 0 0 {name=lm232 lab=VSS}
T {1.1 Mohm} 300 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 360 4860 0 0 {name=RSF w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 4830 0 0 {name=lm233 lab=SG}
C {lab_pin.sym} 360 4890 0 0 {name=lm234 lab=SGF}
T {0.15 pF: removes the carrier} 560 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 4860 0 0 {name=CSF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 4830 0 0 {name=lm235 lab=SGF}
C {lab_pin.sym} 620 4890 0 0 {name=lm236 lab=VSS}
T {replica, 2.6 uA at the strongest field} 820 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 4860 0 0 {name=MREP l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4830 0 0 {name=lm237 lab=ILIM}
C {lab_pin.sym} 860 4860 0 0 {name=lm238 lab=SGF}
C {lab_pin.sym} 900 4890 0 0 {name=lm239 lab=VSS}
C {lab_pin.sym} 900 4860 0 0 {name=lm240 lab=VSS}
T {wire loads} 80 5000 0 0 0.2 0.2 {}
T {gate run of the shunt} 40 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 5120 0 0 {name=CWS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 5090 0 0 {name=lm241 lab=SG}
C {lab_pin.sym} 100 5150 0 0 {name=lm242 lab=VSS}
T {peak node} 300 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 5120 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 5090 0 0 {name=lm243 lab=AP}
C {lab_pin.sym} 360 5150 0 0 {name=lm244 lab=VSS}
T {limiter supply run} 560 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 5120 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 5090 0 0 {name=lm245 lab=VLIM}
C {lab_pin.sym} 620 5150 0 0 {name=lm246 lab=VSS}
T {divider tap} 820 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 5120 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 5090 0 0 {name=lm247 lab=TAP}
C {lab_pin.sym} 880 5150 0 0 {name=lm248 lab=VSS}
T {deep tap} 1080 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 5120 0 0 {name=CWD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 5090 0 0 {name=lm249 lab=TAPD}
C {lab_pin.sym} 1140 5150 0 0 {name=lm250 lab=VSS}
T {window tail} 1340 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 5120 0 0 {name=CWW model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 5090 0 0 {name=lm251 lab=CSW}
C {lab_pin.sym} 1400 5150 0 0 {name=lm252 lab=VSS}
T {window expired} 1860 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1920 5120 0 0 {name=CWE model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 5090 0 0 {name=lm255 lab=EXP}
C {lab_pin.sym} 1920 5150 0 0 {name=lm256 lab=VSS}
T {window comparator output} 1600 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1660 5120 0 0 {name=CWTB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1660 5090 0 0 {name=lm253 lab=TB}
C {lab_pin.sym} 1660 5150 0 0 {name=lm254 lab=VSS}
