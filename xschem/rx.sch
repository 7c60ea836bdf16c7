v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RT1 w=4e-6 l=27.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=term}
T {50 ohm, half of the 100 ohm termination} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 0 0 0 {name=RT2 w=4e-6 l=27.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=term}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CT model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=term}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 lab=vss}
T {common-mode return of the termination} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l7 lab=inp}
C {devices/lab_pin.sym} 960 30 0 1 {name=l8 lab=bp}
T {1 pF coupling, 32 MHz corner with RB} 1000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l10 lab=bn}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l11 lab=bias}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l12 lab=bp}
T {5 kohm input bias} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RB2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l13 lab=bias}
C {devices/lab_pin.sym} 0 290 0 1 {name=l14 lab=bn}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RD1 w=2e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 320 290 0 1 {name=l16 lab=bias}
T {bias sits 60 mV under vdda for cold headroom} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RD2 w=1e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 230 0 1 {name=l17 lab=bias}
C {devices/lab_pin.sym} 640 290 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=CD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 960 290 0 1 {name=l20 lab=bias}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=QF1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l22 lab=bp}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l23 lab=fp}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l24 lab=vss}
T {follower, 1 mA in two devices} 1320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 260 0 0 {name=QF1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l26 lab=bp}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l27 lab=fp}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l28 lab=vss}
T {separate devices average their Vbe mismatch} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QF2A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} -20 520 0 0 {name=l30 lab=bn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=fn}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 520 0 0 {name=QF2B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 300 520 0 0 {name=l34 lab=bn}
C {devices/lab_pin.sym} 340 550 0 1 {name=l35 lab=fn}
C {devices/lab_pin.sym} 340 520 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=QTF1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 660 490 0 1 {name=l37 lab=fp}
C {devices/lab_pin.sym} 620 520 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 660 550 0 1 {name=l39 lab=tf1}
C {devices/lab_pin.sym} 660 520 0 1 {name=l40 lab=vss}
T {two unit tails} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=QTF2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 980 490 0 1 {name=l41 lab=fn}
C {devices/lab_pin.sym} 940 520 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 980 550 0 1 {name=l43 lab=tf2}
C {devices/lab_pin.sym} 980 520 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 1280 520 0 0 {name=RTF1 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l45 lab=tf1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rsil.sym} 1600 520 0 0 {name=RTF2 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l47 lab=tf2}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QM1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=fp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=cm}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {main pair, 1 mA, two devices a side} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 780 0 0 {name=QM1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 300 780 0 0 {name=l54 lab=fp}
C {devices/lab_pin.sym} 340 810 0 1 {name=l55 lab=cm}
C {devices/lab_pin.sym} 340 780 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=QM2A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 750 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 620 780 0 0 {name=l58 lab=fn}
C {devices/lab_pin.sym} 660 810 0 1 {name=l59 lab=cm}
C {devices/lab_pin.sym} 660 780 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 780 0 0 {name=QM2B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 750 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 940 780 0 0 {name=l62 lab=fn}
C {devices/lab_pin.sym} 980 810 0 1 {name=l63 lab=cm}
C {devices/lab_pin.sym} 980 780 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 780 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l65 lab=cm}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l67 lab=tm}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rsil.sym} 1600 780 0 0 {name=RTM w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l69 lab=tm}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l70 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1040 0 0 {name=RL1 w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l72 lab=outn}
T {two line loads in parallel, 300 mV} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 1040 0 0 {name=RL2 w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l74 lab=outp}
C {sg13g2_pr/npn13G2.sym} 640 1040 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l75 lab=auxn}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l76 lab=fp}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l77 lab=ca}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l78 lab=vss}
T {aux pair for the dividers} 680 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1040 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l79 lab=auxp}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l80 lab=fn}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l81 lab=ca}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1040 0 0 {name=QTA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l83 lab=ca}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l85 lab=ta}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l86 lab=vss}
T {unit tail} 1320 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 1040 0 0 {name=RTA w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l87 lab=ta}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l88 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=RLA1 w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l90 lab=auxn}
T {line load, 300 mV} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 1300 0 0 {name=RLA2 w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l92 lab=auxp}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=auxp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=auxn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
