v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=band2}
C {devices/ipin.sym} -400 -360 0 0 {name=p12 lab=fast}
C {devices/ipin.sym} -400 -330 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -300 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 -270 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Nx=1, fT near 300 GHz at the unit tail} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RL1 w=1e-6 l=84u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l10 lab=outn}
T {600 ohm, 300 mV at 0.5 mA, rbias copies it} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -200 0 0 {name=RL2 w=1e-6 l=84u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l12 lab=outp}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 170 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 80 200 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 120 230 0 1 {name=l15 lab=etail}
C {devices/lab_pin.sym} 120 200 0 1 {name=l16 lab=vss}
T {unit tail} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 120 330 0 0 {name=RT w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 300 0 1 {name=l17 lab=etail}
C {devices/lab_pin.sym} 120 360 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RD1 w=0.5e-6 l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l20 lab=vb1}
T {taps near 2.3 and 2.1 V stagger the varactor steps across the window} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RD2 w=0.5e-6 l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l21 lab=vb1}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l22 lab=vb2}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RD3 w=0.5e-6 l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l23 lab=vb2}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CCp0 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l26 lab=vp0}
T {5x the varactor, keeps the varactor DC off the output} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -300 0 0 {name=RBp0 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 -330 0 1 {name=l27 lab=vp0}
C {devices/lab_pin.sym} 950 -270 0 1 {name=l28 lab=vdda}
T {21 kohm, far above the varactor reactance at 2 GHz} 1010 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MVp0 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l29 lab=vp0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l31 lab=vp0}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l32 lab=vdda}
T {gate on vctrl, channel to the coupled node, well at vdda; C falls as vctrl rises, L=2u for a low floor} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CCp1 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l34 lab=vp1}
C {sg13g2_pr/rppd.sym} 1250 -300 0 0 {name=RBp1 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 -330 0 1 {name=l35 lab=vp1}
C {devices/lab_pin.sym} 1250 -270 0 1 {name=l36 lab=vb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MVp1 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l37 lab=vp1}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l38 lab=vctrl}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l39 lab=vp1}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CCp2 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l42 lab=vp2}
C {sg13g2_pr/rppd.sym} 1550 -300 0 0 {name=RBp2 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 -330 0 1 {name=l43 lab=vp2}
C {devices/lab_pin.sym} 1550 -270 0 1 {name=l44 lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MVp2 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l45 lab=vp2}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 lab=vctrl}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l47 lab=vp2}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=CCn0 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l50 lab=vn0}
C {sg13g2_pr/rppd.sym} 1850 -300 0 0 {name=RBn0 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1850 -330 0 1 {name=l51 lab=vn0}
C {devices/lab_pin.sym} 1850 -270 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=MVn0 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l53 lab=vn0}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l54 lab=vctrl}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l55 lab=vn0}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=CCn1 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l57 lab=outn}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l58 lab=vn1}
C {sg13g2_pr/rppd.sym} 2150 -300 0 0 {name=RBn1 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2150 -330 0 1 {name=l59 lab=vn1}
C {devices/lab_pin.sym} 2150 -270 0 1 {name=l60 lab=vb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=MVn1 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l61 lab=vn1}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l62 lab=vctrl}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l63 lab=vn1}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2300 -300 0 0 {name=CCn2 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l66 lab=vn2}
C {sg13g2_pr/rppd.sym} 2450 -300 0 0 {name=RBn2 w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2450 -330 0 1 {name=l67 lab=vn2}
C {devices/lab_pin.sym} 2450 -270 0 1 {name=l68 lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -100 0 0 {name=MVn2 l=2u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l69 lab=vn2}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l70 lab=vctrl}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l71 lab=vn2}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CBp0 model=cap_cmim w=4.7u l=4.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 800 230 0 1 {name=l74 lab=bp0}
T {binary band step, half the varactor swing for overlap} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MBp0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l75 lab=bp0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l76 lab=band0}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=vss}
T {width scales with the step, Ron C near 8 ps} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=CBp1 model=cap_cmim w=6.63u l=6.63u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l80 lab=bp1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MBp1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l81 lab=bp1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l82 lab=band1}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CBp2 model=cap_cmim w=9.4u l=9.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l86 lab=bp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MBp2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l87 lab=bp2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l88 lab=band2}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CBn0 model=cap_cmim w=4.7u l=4.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l91 lab=outn}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l92 lab=bn0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MBn0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l93 lab=bn0}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l94 lab=band0}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CBn1 model=cap_cmim w=6.63u l=6.63u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l98 lab=bn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MBn1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l99 lab=bn1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l100 lab=band1}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=CBn2 model=cap_cmim w=9.4u l=9.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l103 lab=outn}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l104 lab=bn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MBn2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l105 lab=bn2}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l106 lab=band2}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l108 lab=vss}
