v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=dnn}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=presetb}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=enb}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=v1p9}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=vdda}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=vss}
T {INPUT FOLLOWERS} -40 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=upp}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=fupp}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {one Vbe down for the switches} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 260 100 0 0 {name=l6 lab=upn}
C {devices/lab_pin.sym} 300 130 0 1 {name=l7 lab=fupn}
C {devices/lab_pin.sym} 300 100 0 1 {name=l8 lab=vss}
T {one Vbe down for the switches} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 70 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 540 100 0 0 {name=l10 lab=dnp}
C {devices/lab_pin.sym} 580 130 0 1 {name=l11 lab=fdnp}
C {devices/lab_pin.sym} 580 100 0 1 {name=l12 lab=vss}
T {one Vbe down for the switches} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 70 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 820 100 0 0 {name=l14 lab=dnn}
C {devices/lab_pin.sym} 860 130 0 1 {name=l15 lab=fdnn}
C {devices/lab_pin.sym} 860 100 0 1 {name=l16 lab=vss}
T {one Vbe down for the switches} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l17 lab=fupp}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l19 lab=fupp_e}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l20 lab=vss}
T {half unit} 1100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 100 0 0 {name=R1 w=1e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l21 lab=fupp_e}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l23 lab=fupn}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l25 lab=fupn_e}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rsil.sym} 1960 100 0 0 {name=R2 w=1e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l27 lab=fupn_e}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=fdnp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=fdnp_e}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} 280 400 0 0 {name=R3 w=1e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l33 lab=fdnp_e}
C {devices/lab_pin.sym} 280 430 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 370 0 1 {name=l35 lab=fdnn}
C {devices/lab_pin.sym} 540 400 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 580 430 0 1 {name=l37 lab=fdnn_e}
C {devices/lab_pin.sym} 580 400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 840 400 0 0 {name=R4 w=1e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 370 0 1 {name=l39 lab=fdnn_e}
C {devices/lab_pin.sym} 840 430 0 1 {name=l40 lab=vss}
T {UP SWITCH AND SOURCE} -40 660 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=up_diode}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=fupp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=up_t}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {UP steers the unit tail into the mirror} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 800 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 770 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 260 800 0 0 {name=l46 lab=fupn}
C {devices/lab_pin.sym} 300 830 0 1 {name=l47 lab=up_t}
C {devices/lab_pin.sym} 300 800 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 770 0 1 {name=l49 lab=up_t}
C {devices/lab_pin.sym} 540 800 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 580 830 0 1 {name=l51 lab=up_t_e}
C {devices/lab_pin.sym} 580 800 0 1 {name=l52 lab=vss}
T {unit tail, Icp is out_m/diode_m of it} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 800 0 0 {name=R5 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 770 0 1 {name=l53 lab=up_t_e}
C {devices/lab_pin.sym} 840 830 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 800 0 0 {name=M1 l=1e-6 w=40e-6 ng=8 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l55 lab=up_diode}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l56 lab=up_diode}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l58 lab=vdda}
T {L=1u keeps the output slope over vctrl near 1%} 1100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M2 l=1e-6 w=40e-6 ng=8 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l60 lab=up_diode}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l62 lab=vdda}
T {low density for 0.37 V of headroom at vctrl 2.0 V} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 800 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l63 lab=up_diode}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l64 lab=vbn}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l65 lab=up_keep_e}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l66 lab=vss}
T {about 30 uA keeps the mirror awake between pulses} 1660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 800 0 0 {name=R6 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 770 0 1 {name=l67 lab=up_keep_e}
C {devices/lab_pin.sym} 1960 830 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l71 lab=up_t}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l72 lab=vss}
T {enb at vdda takes the whole tail} -20 1150 0 0 0.2 0.2 {}
T {DN SWITCH AND SINK} -40 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l73 lab=dn_diode}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l74 lab=fdnp}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l75 lab=dn_t}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l76 lab=vss}
T {DN steers the unit tail into the mirror} -20 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 1500 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l78 lab=fdnn}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l79 lab=dn_t}
C {devices/lab_pin.sym} 300 1500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1500 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1470 0 1 {name=l81 lab=dn_t}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 580 1530 0 1 {name=l83 lab=dn_t_e}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rsil.sym} 840 1500 0 0 {name=R7 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1470 0 1 {name=l85 lab=dn_t_e}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1500 0 0 {name=M3 l=1e-6 w=40e-6 ng=8 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l87 lab=dn_diode}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l88 lab=dn_diode}
C {devices/lab_pin.sym} 1140 1470 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 1140 1500 0 1 {name=l90 lab=vdda}
T {same mirror as UP} 1100 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l91 lab=dn_diode}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l93 lab=dn_keep_e}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l94 lab=vss}
T {keeps the mirror awake, matches the UP side} 1380 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=R8 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l95 lab=dn_keep_e}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1500 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 1470 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 1940 1500 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 1980 1530 0 1 {name=l99 lab=dn_t}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l100 lab=vss}
T {enb at vdda takes the whole tail} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M4 l=1e-6 w=40e-6 ng=8 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l101 lab=sink_base}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l102 lab=dn_diode}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l104 lab=vdda}
T {copy of the UP source, so both paths settle alike} -20 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 1800 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=11}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l105 lab=sink_base}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l106 lab=sink_base}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l107 lab=sink_diode_e}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l108 lab=vss}
T {1:1, holds the copy near mid window} 260 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 1800 0 0 {name=R9 w=2e-6 l=170e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 1770 0 1 {name=l109 lab=sink_diode_e}
C {devices/lab_pin.sym} 560 1830 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1800 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=11}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l111 lab=vctrl}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l112 lab=sink_base}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l113 lab=sink_out_e}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l114 lab=vss}
T {DN sink} 820 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 1800 0 0 {name=R10 w=2e-6 l=170e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l115 lab=sink_out_e}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l116 lab=vss}
T {0.6 V drop keeps Vce under 1.6 V} 1100 1850 0 0 0.2 0.2 {}
T {PRESET AND LOOP CAPACITOR} -40 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=M5 l=0.45e-6 w=20e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l117 lab=vctrl}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l118 lab=presetb}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l119 lab=v1p9}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l120 lab=vdda}
T {about 100 ohm, passes 1.9 V with the gate at vss} -20 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2200 0 0 {name=M6 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 1 {name=l121 lab=vctrl}
C {devices/lab_pin.sym} 260 2200 0 0 {name=l122 lab=preset}
C {devices/lab_pin.sym} 300 2230 0 1 {name=l123 lab=v1p9}
C {devices/lab_pin.sym} 300 2200 0 1 {name=l124 lab=vss}
T {helps below 1.5 V} 260 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2200 0 0 {name=C1 model=cap_cmim w=25e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 2170 0 1 {name=l125 lab=vctrl}
C {devices/lab_pin.sym} 560 2230 0 1 {name=l126 lab=vss}
T {Cloop, about 1 pF} 540 2250 0 0 0.2 0.2 {}
