v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=er0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode, 100 mV across RR0} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RR0 w=1e-6 l=3.71e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=er0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l7 lab=vbg}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=iref}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=er1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 lab=vss}
T {20 uA follower bias} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RR1 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l11 lab=er1}
C {devices/lab_pin.sym} 960 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=er2}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=vss}
T {40 uA amplifier tail} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RR2 w=1e-6 l=9.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=er2}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=stb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=iref}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=er3}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=vss}
T {2.5 uA start-up sink} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RR3 w=1e-6 l=153e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=er3}
C {devices/lab_pin.sym} 320 290 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 260 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l25 lab=v2p0}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 lab=er4}
C {devices/lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {50 uA sink so v2p0 can pull down} 680 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=RR4 w=1e-6 l=7.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 230 0 1 {name=l29 lab=er4}
C {devices/lab_pin.sym} 960 290 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R2 w=1e-6 l=20.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l32 lab=ne}
T {5.4 kohm, 10 uA a side} 1320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R1 w=1e-6 l=74.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l33 lab=ne}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l34 lab=vss}
T {ratio to R2 sets zero TC near 40 C} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l36 lab=c1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 20 520 0 1 {name=l38 lab=vdda}
T {long mirror, its drains sit 0.5 V apart} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=MP2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 300 520 0 0 {name=l40 lab=c1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 340 520 0 1 {name=l42 lab=vdda}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=QO model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 490 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 620 520 0 0 {name=l44 lab=x}
C {devices/lab_pin.sym} 660 550 0 1 {name=l45 lab=vbg}
C {devices/lab_pin.sym} 660 520 0 1 {name=l46 lab=vss}
T {follower keeps the loop single-pole} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=CX model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 960 550 0 1 {name=l48 lab=vss}
T {1 pF, core loop crosses near 4 MHz} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 520 0 0 {name=CM model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l50 lab=c1}
T {mirror gate follows vdda steps} 1320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MPK l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l51 lab=stb}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l52 lab=c1}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l54 lab=vdda}
T {twice the core current, so cold it still beats the sink} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=stb}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 20 780 0 1 {name=l58 lab=vdda}
T {pulls x up while the core carries under half its current} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=MP6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l59 lab=a1}
C {devices/lab_pin.sym} 300 780 0 0 {name=l60 lab=a1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 340 780 0 1 {name=l62 lab=vdda}
T {mirror pole well above 100 MHz} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=MP7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l63 lab=a2}
C {devices/lab_pin.sym} 620 780 0 0 {name=l64 lab=a1}
C {devices/lab_pin.sym} 660 750 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 660 780 0 1 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=MP8 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 1 {name=l67 lab=v2p0}
C {devices/lab_pin.sym} 940 780 0 0 {name=l68 lab=a2}
C {devices/lab_pin.sym} 980 750 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 980 780 0 1 {name=l70 lab=vdda}
T {0.3 V across it at 2.375 V} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 780 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l71 lab=x}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l72 lab=core}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l73 lab=ne}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l74 lab=vss}
T {8 to 1 area ratio, sixteen devices a side} 1320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 780 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l75 lab=c1}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l76 lab=core}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l77 lab=e2}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l80 lab=core}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=ne}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1040 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l83 lab=c1}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l84 lab=core}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l85 lab=e2}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1040 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l88 lab=core}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l89 lab=ne}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1040 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l91 lab=c1}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l92 lab=core}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l93 lab=e2}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1040 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l95 lab=x}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l96 lab=core}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l97 lab=ne}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1040 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l99 lab=c1}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l100 lab=core}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l101 lab=e2}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l103 lab=x}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l104 lab=core}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l105 lab=ne}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1300 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l107 lab=c1}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l108 lab=core}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l109 lab=e2}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1300 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l111 lab=x}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l112 lab=core}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l113 lab=ne}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1300 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l115 lab=c1}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l116 lab=core}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l117 lab=e2}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1300 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l119 lab=x}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l120 lab=core}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l121 lab=ne}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1300 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l123 lab=c1}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l124 lab=core}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l125 lab=e2}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l127 lab=x}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l128 lab=core}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l129 lab=ne}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1560 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l131 lab=c1}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l132 lab=core}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l133 lab=e2}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1560 0 0 {name=Q1I model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l135 lab=x}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l136 lab=core}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l137 lab=ne}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1560 0 0 {name=Q2I model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l139 lab=c1}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l140 lab=core}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l141 lab=e2}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1560 0 0 {name=Q1J model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l143 lab=x}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l144 lab=core}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l145 lab=ne}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1560 0 0 {name=Q2J model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l147 lab=c1}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l148 lab=core}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l149 lab=e2}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q1K model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l151 lab=x}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l152 lab=core}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l153 lab=ne}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1820 0 0 {name=Q2K model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l155 lab=c1}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l156 lab=core}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l157 lab=e2}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1820 0 0 {name=Q1L model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l159 lab=x}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l160 lab=core}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l161 lab=ne}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1820 0 0 {name=Q2L model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l163 lab=c1}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l164 lab=core}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l165 lab=e2}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1820 0 0 {name=Q1M model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l167 lab=x}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l168 lab=core}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l169 lab=ne}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1820 0 0 {name=Q2M model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l171 lab=c1}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l172 lab=core}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l173 lab=e2}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2080 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l175 lab=x}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l176 lab=core}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l177 lab=ne}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2080 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l179 lab=c1}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l180 lab=core}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l181 lab=e2}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2080 0 0 {name=Q1O model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l183 lab=x}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l184 lab=core}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l185 lab=ne}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 2080 0 0 {name=Q2O model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l187 lab=c1}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l188 lab=core}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l189 lab=e2}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 2080 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l191 lab=x}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l192 lab=core}
C {devices/lab_pin.sym} 1300 2110 0 1 {name=l193 lab=ne}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2080 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l195 lab=c1}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l196 lab=core}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l197 lab=e2}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2340 0 0 {name=QAA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l199 lab=a2}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l200 lab=vbg}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l201 lab=tail}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l202 lab=vss}
T {two devices a side halve the offset} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 2340 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l203 lab=a1}
C {devices/lab_pin.sym} 300 2340 0 0 {name=l204 lab=fb}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l205 lab=tail}
C {devices/lab_pin.sym} 340 2340 0 1 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2340 0 0 {name=QAB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l207 lab=a2}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l208 lab=vbg}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l209 lab=tail}
C {devices/lab_pin.sym} 660 2340 0 1 {name=l210 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 2340 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l211 lab=a1}
C {devices/lab_pin.sym} 940 2340 0 0 {name=l212 lab=fb}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l213 lab=tail}
C {devices/lab_pin.sym} 980 2340 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 2340 0 0 {name=CC2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2310 0 1 {name=l215 lab=a2}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l216 lab=zc}
T {3 pF Miller, 60 degrees with 2 pF of preset load} 1320 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2340 0 0 {name=RZ w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2310 0 1 {name=l217 lab=zc}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l218 lab=v2p0}
T {3 kohm puts the Miller zero in the left half plane} 1640 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RC1 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l219 lab=vbg}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l220 lab=d1}
T {core two units below vbg, 1.04 V to 1.2 V} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2600 0 0 {name=RC2 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l221 lab=d1}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l222 lab=core}
C {sg13g2_pr/rppd.sym} 640 2600 0 0 {name=RC3 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 2570 0 1 {name=l223 lab=core}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l224 lab=d2}
C {sg13g2_pr/rppd.sym} 960 2600 0 0 {name=RC4 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 2570 0 1 {name=l225 lab=d2}
C {devices/lab_pin.sym} 960 2630 0 1 {name=l226 lab=d3}
C {sg13g2_pr/rppd.sym} 1280 2600 0 0 {name=RC5 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2570 0 1 {name=l227 lab=d3}
C {devices/lab_pin.sym} 1280 2630 0 1 {name=l228 lab=d4}
C {sg13g2_pr/rppd.sym} 1600 2600 0 0 {name=RC6 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2570 0 1 {name=l229 lab=d4}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l230 lab=d5}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RC7 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l231 lab=d5}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l232 lab=d6}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=RC8 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 2830 0 1 {name=l233 lab=d6}
C {devices/lab_pin.sym} 320 2890 0 1 {name=l234 lab=d7}
C {sg13g2_pr/rppd.sym} 640 2860 0 0 {name=RC9 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 2830 0 1 {name=l235 lab=d7}
C {devices/lab_pin.sym} 640 2890 0 1 {name=l236 lab=d8}
C {sg13g2_pr/rppd.sym} 960 2860 0 0 {name=RC10 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 2830 0 1 {name=l237 lab=d8}
C {devices/lab_pin.sym} 960 2890 0 1 {name=l238 lab=d9}
C {sg13g2_pr/rppd.sym} 1280 2860 0 0 {name=RC11 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2830 0 1 {name=l239 lab=d9}
C {devices/lab_pin.sym} 1280 2890 0 1 {name=l240 lab=d10}
C {sg13g2_pr/rppd.sym} 1600 2860 0 0 {name=RC12 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2830 0 1 {name=l241 lab=d10}
C {devices/lab_pin.sym} 1600 2890 0 1 {name=l242 lab=d11}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=RC13 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l243 lab=d11}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l244 lab=d12}
C {sg13g2_pr/rppd.sym} 320 3120 0 0 {name=RC14 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 3090 0 1 {name=l245 lab=d12}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l246 lab=d13}
C {sg13g2_pr/rppd.sym} 640 3120 0 0 {name=RC15 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 3090 0 1 {name=l247 lab=d13}
C {devices/lab_pin.sym} 640 3150 0 1 {name=l248 lab=vss}
C {sg13g2_pr/rppd.sym} 960 3120 0 0 {name=RS1 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 3090 0 1 {name=l249 lab=v2p0}
C {devices/lab_pin.sym} 960 3150 0 1 {name=l250 lab=v1p9}
T {2 kohm units of 0.1 V, fed back at the 1.2 V tap} 1000 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3120 0 0 {name=RS2A w=4e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3090 0 1 {name=l251 lab=v1p9}
C {devices/lab_pin.sym} 1280 3150 0 1 {name=l252 lab=v1p85}
C {sg13g2_pr/rppd.sym} 1440 3120 0 0 {name=RS2B w=4e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 3090 0 1 {name=l400 lab=v1p85}
C {devices/lab_pin.sym} 1440 3150 0 1 {name=l401 lab=s1}
T {two units of double width in series make one unit with a half tap} 1280 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 3120 0 0 {name=RS3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3090 0 1 {name=l253 lab=s1}
C {devices/lab_pin.sym} 1600 3150 0 1 {name=l254 lab=s2}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RS4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3350 0 1 {name=l255 lab=s2}
C {devices/lab_pin.sym} 0 3410 0 1 {name=l256 lab=s3}
C {sg13g2_pr/rppd.sym} 320 3380 0 0 {name=RS5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 3350 0 1 {name=l257 lab=s3}
C {devices/lab_pin.sym} 320 3410 0 1 {name=l258 lab=s4}
C {sg13g2_pr/rppd.sym} 640 3380 0 0 {name=RS6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 3350 0 1 {name=l259 lab=s4}
C {devices/lab_pin.sym} 640 3410 0 1 {name=l260 lab=s5}
C {sg13g2_pr/rppd.sym} 960 3380 0 0 {name=RS7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 3350 0 1 {name=l261 lab=s5}
C {devices/lab_pin.sym} 960 3410 0 1 {name=l262 lab=s6}
C {sg13g2_pr/rppd.sym} 1280 3380 0 0 {name=RS8A w=4e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3350 0 1 {name=l263 lab=s6}
C {devices/lab_pin.sym} 1280 3410 0 1 {name=l264 lab=v1p25}
C {sg13g2_pr/rppd.sym} 1440 3380 0 0 {name=RS8B w=4e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 3350 0 1 {name=l402 lab=v1p25}
C {devices/lab_pin.sym} 1440 3410 0 1 {name=l403 lab=fb}
C {sg13g2_pr/rppd.sym} 1600 3380 0 0 {name=RS9 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3350 0 1 {name=l265 lab=fb}
C {devices/lab_pin.sym} 1600 3410 0 1 {name=l266 lab=v1p1}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=RS10 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3610 0 1 {name=l267 lab=v1p1}
C {devices/lab_pin.sym} 0 3670 0 1 {name=l268 lab=t1}
C {sg13g2_pr/rppd.sym} 320 3640 0 0 {name=RS11 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 3610 0 1 {name=l269 lab=t1}
C {devices/lab_pin.sym} 320 3670 0 1 {name=l270 lab=t2}
C {sg13g2_pr/rppd.sym} 640 3640 0 0 {name=RS12 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 3610 0 1 {name=l271 lab=t2}
C {devices/lab_pin.sym} 640 3670 0 1 {name=l272 lab=t3}
C {sg13g2_pr/rppd.sym} 960 3640 0 0 {name=RS13 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 3610 0 1 {name=l273 lab=t3}
C {devices/lab_pin.sym} 960 3670 0 1 {name=l274 lab=t4}
C {sg13g2_pr/rppd.sym} 1280 3640 0 0 {name=RS14 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3610 0 1 {name=l275 lab=t4}
C {devices/lab_pin.sym} 1280 3670 0 1 {name=l276 lab=t5}
C {sg13g2_pr/rppd.sym} 1600 3640 0 0 {name=RS15 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3610 0 1 {name=l277 lab=t5}
C {devices/lab_pin.sym} 1600 3670 0 1 {name=l278 lab=t6}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=RS16 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l279 lab=t6}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l280 lab=t7}
C {sg13g2_pr/rppd.sym} 320 3900 0 0 {name=RS17 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 3870 0 1 {name=l281 lab=t7}
C {devices/lab_pin.sym} 320 3930 0 1 {name=l282 lab=t8}
C {sg13g2_pr/rppd.sym} 640 3900 0 0 {name=RS18 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 3870 0 1 {name=l283 lab=t8}
C {devices/lab_pin.sym} 640 3930 0 1 {name=l284 lab=t9}
C {sg13g2_pr/rppd.sym} 960 3900 0 0 {name=RS19 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 3870 0 1 {name=l285 lab=t9}
C {devices/lab_pin.sym} 960 3930 0 1 {name=l286 lab=t10}
C {sg13g2_pr/rppd.sym} 1280 3900 0 0 {name=RS20 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3870 0 1 {name=l287 lab=t10}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=l288 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=vbg}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=v2p0}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=v1p9}
C {devices/opin.sym} -400 -440 0 0 {name=p8 lab=v1p85}
C {devices/opin.sym} -400 -400 0 0 {name=p9 lab=v1p25}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=v1p1}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
