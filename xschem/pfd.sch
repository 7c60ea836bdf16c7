v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=refp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=refn}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=fbp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=fbn}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=upp}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=upn}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=dnp}
C {devices/opin.sym} -400 -390 0 0 {name=p8 lab=dnn}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=en}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=vss}
T {REFERENCE INPUT, SAME AS EFB} -40 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=refp}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=ref_clkp}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {follower, as in efb} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 260 100 0 0 {name=l6 lab=refn}
C {devices/lab_pin.sym} 300 130 0 1 {name=l7 lab=ref_clkn}
C {devices/lab_pin.sym} 300 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 70 0 1 {name=l9 lab=ref_clkp}
C {devices/lab_pin.sym} 540 100 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 580 130 0 1 {name=l11 lab=ref_clkp_e}
C {devices/lab_pin.sym} 580 100 0 1 {name=l12 lab=vss}
T {unit tail, as in efb} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 100 0 0 {name=R1 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 70 0 1 {name=l13 lab=ref_clkp_e}
C {devices/lab_pin.sym} 840 130 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l15 lab=ref_clkn}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l17 lab=ref_clkn_e}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l18 lab=vss}
T {unit tail, as in efb} 1100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 100 0 0 {name=R2 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l19 lab=ref_clkn_e}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l20 lab=vss}
T {FEEDBACK INPUT, SAME AS EFB} -40 360 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=fbp}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 lab=fb_clkp}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 lab=vss}
T {follower, as in efb} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 260 500 0 0 {name=l26 lab=fbn}
C {devices/lab_pin.sym} 300 530 0 1 {name=l27 lab=fb_clkn}
C {devices/lab_pin.sym} 300 500 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 470 0 1 {name=l29 lab=fb_clkp}
C {devices/lab_pin.sym} 540 500 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 580 530 0 1 {name=l31 lab=fb_clkp_e}
C {devices/lab_pin.sym} 580 500 0 1 {name=l32 lab=vss}
T {unit tail, as in efb} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 500 0 0 {name=R3 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 470 0 1 {name=l33 lab=fb_clkp_e}
C {devices/lab_pin.sym} 840 530 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l35 lab=fb_clkn}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l37 lab=fb_clkn_e}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l38 lab=vss}
T {unit tail, as in efb} 1100 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 500 0 0 {name=R4 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l39 lab=fb_clkn_e}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l40 lab=vss}
T {REFERENCE FLOP MASTER} -40 760 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l41 lab=ref_mb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 lab=ref_clkn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l43 lab=ref_master_t}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
T {D is always 1, the sample phase pulls mb down} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 900 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l45 lab=ref_master_h}
C {devices/lab_pin.sym} 260 900 0 0 {name=l46 lab=ref_clkp}
C {devices/lab_pin.sym} 300 930 0 1 {name=l47 lab=ref_master_t}
C {devices/lab_pin.sym} 300 900 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 900 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 870 0 1 {name=l49 lab=ref_mb}
C {devices/lab_pin.sym} 540 900 0 0 {name=l50 lab=ref_m}
C {devices/lab_pin.sym} 580 930 0 1 {name=l51 lab=ref_master_h}
C {devices/lab_pin.sym} 580 900 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 900 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 870 0 1 {name=l53 lab=ref_m}
C {devices/lab_pin.sym} 820 900 0 0 {name=l54 lab=ref_mb}
C {devices/lab_pin.sym} 860 930 0 1 {name=l55 lab=ref_master_h}
C {devices/lab_pin.sym} 860 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 900 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 870 0 1 {name=l57 lab=ref_m}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l59 lab=ref_master_h}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l60 lab=vss}
T {rst at vdda beats the held high side} 1100 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l61 lab=ref_m}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l62 lab=disarm}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l63 lab=ref_master_h}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l64 lab=vss}
T {disarm at vdda beats the held high side} 1380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 900 0 0 {name=R5 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l65 lab=vlat}
C {devices/lab_pin.sym} 1680 930 0 1 {name=l66 lab=ref_m}
T {1k rhigh, 300 mV under vlat} 1660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1960 900 0 0 {name=R6 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 870 0 1 {name=l67 lab=vlat}
C {devices/lab_pin.sym} 1960 930 0 1 {name=l68 lab=ref_mb}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l69 lab=ref_master_t}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l71 lab=ref_master_t_e}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 lab=vss}
T {half unit on rhigh, so the delays hold over corners} -20 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 1200 0 0 {name=R7 w=4e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l73 lab=ref_master_t_e}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l74 lab=vss}
T {REFERENCE FLOP SLAVE} -40 1460 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l75 lab=ref_slave_s}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l76 lab=ref_clkp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l77 lab=ref_slave_t}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 1600 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l79 lab=upn}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l80 lab=ref_m}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l81 lab=ref_slave_s}
C {devices/lab_pin.sym} 300 1600 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1600 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l83 lab=upp}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l84 lab=ref_mb}
C {devices/lab_pin.sym} 580 1630 0 1 {name=l85 lab=ref_slave_s}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1600 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l87 lab=upp}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l88 lab=rst}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l89 lab=ref_slave_s}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l90 lab=vss}
T {rst at vdda beats the latch high by 150 mV} 820 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 1600 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=l91 lab=ref_slave_h}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l92 lab=ref_clkn}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=l93 lab=ref_slave_t}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1600 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l95 lab=upn}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l96 lab=upp}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l97 lab=ref_slave_h}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 1600 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l99 lab=upp}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l100 lab=upn}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l101 lab=ref_slave_h}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1600 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 1570 0 1 {name=l103 lab=upp}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l104 lab=rst}
C {devices/lab_pin.sym} 1980 1630 0 1 {name=l105 lab=ref_slave_h}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l106 lab=vss}
T {rst at vdda beats the held high side} 1940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l107 lab=upp}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l108 lab=disarm}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l109 lab=ref_slave_h}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l110 lab=vss}
T {disarm at vdda beats the held high side} -20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 1900 0 0 {name=R8 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l111 lab=vlat}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l112 lab=upp}
T {1k rhigh, 300 mV under vlat} 260 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 1900 0 0 {name=R9 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 1870 0 1 {name=l113 lab=vlat}
C {devices/lab_pin.sym} 560 1930 0 1 {name=l114 lab=upn}
C {sg13g2_pr/npn13G2.sym} 840 1900 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l115 lab=ref_slave_t}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l116 lab=vbn}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l117 lab=ref_slave_t_e}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l118 lab=vss}
T {half unit on rhigh, so the delays hold over corners} 820 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 1900 0 0 {name=R10 w=4e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 1870 0 1 {name=l119 lab=ref_slave_t_e}
C {devices/lab_pin.sym} 1120 1930 0 1 {name=l120 lab=vss}
T {FEEDBACK FLOP MASTER} -40 2160 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 2300 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l121 lab=fb_mb}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l122 lab=fb_clkn}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l123 lab=fb_master_t}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l124 lab=vss}
T {D is always 1, the sample phase pulls mb down} -20 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 2300 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l125 lab=fb_master_h}
C {devices/lab_pin.sym} 260 2300 0 0 {name=l126 lab=fb_clkp}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l127 lab=fb_master_t}
C {devices/lab_pin.sym} 300 2300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 2300 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 2270 0 1 {name=l129 lab=fb_mb}
C {devices/lab_pin.sym} 540 2300 0 0 {name=l130 lab=fb_m}
C {devices/lab_pin.sym} 580 2330 0 1 {name=l131 lab=fb_master_h}
C {devices/lab_pin.sym} 580 2300 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 2300 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l133 lab=fb_m}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l134 lab=fb_mb}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l135 lab=fb_master_h}
C {devices/lab_pin.sym} 860 2300 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 2300 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 2270 0 1 {name=l137 lab=fb_m}
C {devices/lab_pin.sym} 1100 2300 0 0 {name=l138 lab=rst}
C {devices/lab_pin.sym} 1140 2330 0 1 {name=l139 lab=fb_master_h}
C {devices/lab_pin.sym} 1140 2300 0 1 {name=l140 lab=vss}
T {rst at vdda beats the held high side} 1100 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 2300 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 2270 0 1 {name=l141 lab=fb_m}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l142 lab=disarm}
C {devices/lab_pin.sym} 1420 2330 0 1 {name=l143 lab=fb_master_h}
C {devices/lab_pin.sym} 1420 2300 0 1 {name=l144 lab=vss}
T {disarm at vdda beats the held high side} 1380 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2300 0 0 {name=R11 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 2270 0 1 {name=l145 lab=vlat}
C {devices/lab_pin.sym} 1680 2330 0 1 {name=l146 lab=fb_m}
T {1k rhigh, 300 mV under vlat} 1660 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1960 2300 0 0 {name=R12 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 2270 0 1 {name=l147 lab=vlat}
C {devices/lab_pin.sym} 1960 2330 0 1 {name=l148 lab=fb_mb}
C {sg13g2_pr/npn13G2.sym} 0 2600 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l149 lab=fb_master_t}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l150 lab=vbn}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l151 lab=fb_master_t_e}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l152 lab=vss}
T {half unit on rhigh, so the delays hold over corners} -20 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 2600 0 0 {name=R13 w=4e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l153 lab=fb_master_t_e}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l154 lab=vss}
T {FEEDBACK FLOP SLAVE} -40 2860 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 3000 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l155 lab=fb_slave_s}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l156 lab=fb_clkp}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l157 lab=fb_slave_t}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 3000 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 2970 0 1 {name=l159 lab=dnn}
C {devices/lab_pin.sym} 260 3000 0 0 {name=l160 lab=fb_m}
C {devices/lab_pin.sym} 300 3030 0 1 {name=l161 lab=fb_slave_s}
C {devices/lab_pin.sym} 300 3000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 3000 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 2970 0 1 {name=l163 lab=dnp}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l164 lab=fb_mb}
C {devices/lab_pin.sym} 580 3030 0 1 {name=l165 lab=fb_slave_s}
C {devices/lab_pin.sym} 580 3000 0 1 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 3000 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 2970 0 1 {name=l167 lab=dnp}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l168 lab=rst}
C {devices/lab_pin.sym} 860 3030 0 1 {name=l169 lab=fb_slave_s}
C {devices/lab_pin.sym} 860 3000 0 1 {name=l170 lab=vss}
T {rst at vdda beats the latch high by 150 mV} 820 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 3000 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 2970 0 1 {name=l171 lab=fb_slave_h}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l172 lab=fb_clkn}
C {devices/lab_pin.sym} 1140 3030 0 1 {name=l173 lab=fb_slave_t}
C {devices/lab_pin.sym} 1140 3000 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 3000 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l175 lab=dnn}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l176 lab=dnp}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l177 lab=fb_slave_h}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 3000 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 2970 0 1 {name=l179 lab=dnp}
C {devices/lab_pin.sym} 1660 3000 0 0 {name=l180 lab=dnn}
C {devices/lab_pin.sym} 1700 3030 0 1 {name=l181 lab=fb_slave_h}
C {devices/lab_pin.sym} 1700 3000 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 3000 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 2970 0 1 {name=l183 lab=dnp}
C {devices/lab_pin.sym} 1940 3000 0 0 {name=l184 lab=rst}
C {devices/lab_pin.sym} 1980 3030 0 1 {name=l185 lab=fb_slave_h}
C {devices/lab_pin.sym} 1980 3000 0 1 {name=l186 lab=vss}
T {rst at vdda beats the held high side} 1940 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3300 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l187 lab=dnp}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l188 lab=disarm}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l189 lab=fb_slave_h}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l190 lab=vss}
T {disarm at vdda beats the held high side} -20 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 3300 0 0 {name=R14 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 3270 0 1 {name=l191 lab=vlat}
C {devices/lab_pin.sym} 280 3330 0 1 {name=l192 lab=dnp}
T {1k rhigh, 300 mV under vlat} 260 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 3300 0 0 {name=R15 w=2e-6 l=1.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 3270 0 1 {name=l193 lab=vlat}
C {devices/lab_pin.sym} 560 3330 0 1 {name=l194 lab=dnn}
C {sg13g2_pr/npn13G2.sym} 840 3300 0 0 {name=Q42 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 3270 0 1 {name=l195 lab=fb_slave_t}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l196 lab=vbn}
C {devices/lab_pin.sym} 860 3330 0 1 {name=l197 lab=fb_slave_t_e}
C {devices/lab_pin.sym} 860 3300 0 1 {name=l198 lab=vss}
T {half unit on rhigh, so the delays hold over corners} 820 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 3300 0 0 {name=R16 w=4e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 3270 0 1 {name=l199 lab=fb_slave_t_e}
C {devices/lab_pin.sym} 1120 3330 0 1 {name=l200 lab=vss}
T {ARM FLOP ON THE FALLING FEEDBACK EDGE MASTER} -40 3560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 3700 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l201 lab=arm_mb}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l202 lab=fb_clkp}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l203 lab=arm_master_t}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l204 lab=vss}
T {D is always 1, the sample phase pulls mb down} -20 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 3700 0 0 {name=Q44 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 3670 0 1 {name=l205 lab=arm_master_h}
C {devices/lab_pin.sym} 260 3700 0 0 {name=l206 lab=fb_clkn}
C {devices/lab_pin.sym} 300 3730 0 1 {name=l207 lab=arm_master_t}
C {devices/lab_pin.sym} 300 3700 0 1 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 3700 0 0 {name=Q45 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 3670 0 1 {name=l209 lab=arm_mb}
C {devices/lab_pin.sym} 540 3700 0 0 {name=l210 lab=arm_m}
C {devices/lab_pin.sym} 580 3730 0 1 {name=l211 lab=arm_master_h}
C {devices/lab_pin.sym} 580 3700 0 1 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 3700 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 3670 0 1 {name=l213 lab=arm_m}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l214 lab=arm_mb}
C {devices/lab_pin.sym} 860 3730 0 1 {name=l215 lab=arm_master_h}
C {devices/lab_pin.sym} 860 3700 0 1 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 3700 0 0 {name=Q47 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 3670 0 1 {name=l217 lab=arm_m}
C {devices/lab_pin.sym} 1100 3700 0 0 {name=l218 lab=arm_rst}
C {devices/lab_pin.sym} 1140 3730 0 1 {name=l219 lab=arm_master_h}
C {devices/lab_pin.sym} 1140 3700 0 1 {name=l220 lab=vss}
T {arm_rst at vdda beats the held high side} 1100 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 3700 0 0 {name=R17 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3670 0 1 {name=l221 lab=vlat}
C {devices/lab_pin.sym} 1400 3730 0 1 {name=l222 lab=arm_m}
T {3k rhigh, 300 mV under vlat} 1380 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 3700 0 0 {name=R18 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 3670 0 1 {name=l223 lab=vlat}
C {devices/lab_pin.sym} 1680 3730 0 1 {name=l224 lab=arm_mb}
C {sg13g2_pr/npn13G2.sym} 1960 3700 0 0 {name=Q48 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 3670 0 1 {name=l225 lab=arm_master_t}
C {devices/lab_pin.sym} 1940 3700 0 0 {name=l226 lab=vbn}
C {devices/lab_pin.sym} 1980 3730 0 1 {name=l227 lab=arm_master_t_e}
C {devices/lab_pin.sym} 1980 3700 0 1 {name=l228 lab=vss}
T {0.1 mA, settles well inside half a period} 1940 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4000 0 0 {name=R19 w=1e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l229 lab=arm_master_t_e}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l230 lab=vss}
T {ARM FLOP ON THE FALLING FEEDBACK EDGE SLAVE} -40 4260 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 4400 0 0 {name=Q49 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l231 lab=arm_slave_s}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l232 lab=fb_clkn}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l233 lab=arm_slave_t}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l234 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 4400 0 0 {name=Q50 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 4370 0 1 {name=l235 lab=arm_qb}
C {devices/lab_pin.sym} 260 4400 0 0 {name=l236 lab=arm_m}
C {devices/lab_pin.sym} 300 4430 0 1 {name=l237 lab=arm_slave_s}
C {devices/lab_pin.sym} 300 4400 0 1 {name=l238 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 4400 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 4370 0 1 {name=l239 lab=arm_q}
C {devices/lab_pin.sym} 540 4400 0 0 {name=l240 lab=arm_mb}
C {devices/lab_pin.sym} 580 4430 0 1 {name=l241 lab=arm_slave_s}
C {devices/lab_pin.sym} 580 4400 0 1 {name=l242 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 4400 0 0 {name=Q52 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 4370 0 1 {name=l243 lab=arm_slave_h}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l244 lab=fb_clkp}
C {devices/lab_pin.sym} 860 4430 0 1 {name=l245 lab=arm_slave_t}
C {devices/lab_pin.sym} 860 4400 0 1 {name=l246 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 4400 0 0 {name=Q53 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 4370 0 1 {name=l247 lab=arm_qb}
C {devices/lab_pin.sym} 1100 4400 0 0 {name=l248 lab=arm_q}
C {devices/lab_pin.sym} 1140 4430 0 1 {name=l249 lab=arm_slave_h}
C {devices/lab_pin.sym} 1140 4400 0 1 {name=l250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 4400 0 0 {name=Q54 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 4370 0 1 {name=l251 lab=arm_q}
C {devices/lab_pin.sym} 1380 4400 0 0 {name=l252 lab=arm_qb}
C {devices/lab_pin.sym} 1420 4430 0 1 {name=l253 lab=arm_slave_h}
C {devices/lab_pin.sym} 1420 4400 0 1 {name=l254 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 4400 0 0 {name=Q55 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 4370 0 1 {name=l255 lab=arm_q}
C {devices/lab_pin.sym} 1660 4400 0 0 {name=l256 lab=arm_rst}
C {devices/lab_pin.sym} 1700 4430 0 1 {name=l257 lab=arm_slave_h}
C {devices/lab_pin.sym} 1700 4400 0 1 {name=l258 lab=vss}
T {arm_rst at vdda beats the held high side} 1660 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1960 4400 0 0 {name=R20 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 4370 0 1 {name=l259 lab=vlat}
C {devices/lab_pin.sym} 1960 4430 0 1 {name=l260 lab=arm_q}
T {3k rhigh, 300 mV under vlat} 1940 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4700 0 0 {name=R21 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 4670 0 1 {name=l261 lab=vlat}
C {devices/lab_pin.sym} 0 4730 0 1 {name=l262 lab=arm_qb}
C {sg13g2_pr/npn13G2.sym} 280 4700 0 0 {name=Q56 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 4670 0 1 {name=l263 lab=arm_slave_t}
C {devices/lab_pin.sym} 260 4700 0 0 {name=l264 lab=vbn}
C {devices/lab_pin.sym} 300 4730 0 1 {name=l265 lab=arm_slave_t_e}
C {devices/lab_pin.sym} 300 4700 0 1 {name=l266 lab=vss}
T {0.1 mA, settles well inside half a period} 260 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 4700 0 0 {name=R22 w=1e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 4670 0 1 {name=l267 lab=arm_slave_t_e}
C {devices/lab_pin.sym} 560 4730 0 1 {name=l268 lab=vss}
T {DUMMY ARM FLOP ON THE REFERENCE MASTER} -40 4960 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 5100 0 0 {name=Q57 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 5070 0 1 {name=l269 lab=dummy_mb}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l270 lab=ref_clkp}
C {devices/lab_pin.sym} 20 5130 0 1 {name=l271 lab=dummy_master_t}
C {devices/lab_pin.sym} 20 5100 0 1 {name=l272 lab=vss}
T {D is always 1, the sample phase pulls mb down} -20 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 5100 0 0 {name=Q58 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 5070 0 1 {name=l273 lab=dummy_master_h}
C {devices/lab_pin.sym} 260 5100 0 0 {name=l274 lab=ref_clkn}
C {devices/lab_pin.sym} 300 5130 0 1 {name=l275 lab=dummy_master_t}
C {devices/lab_pin.sym} 300 5100 0 1 {name=l276 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 5100 0 0 {name=Q59 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 5070 0 1 {name=l277 lab=dummy_mb}
C {devices/lab_pin.sym} 540 5100 0 0 {name=l278 lab=dummy_m}
C {devices/lab_pin.sym} 580 5130 0 1 {name=l279 lab=dummy_master_h}
C {devices/lab_pin.sym} 580 5100 0 1 {name=l280 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 5100 0 0 {name=Q60 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 5070 0 1 {name=l281 lab=dummy_m}
C {devices/lab_pin.sym} 820 5100 0 0 {name=l282 lab=dummy_mb}
C {devices/lab_pin.sym} 860 5130 0 1 {name=l283 lab=dummy_master_h}
C {devices/lab_pin.sym} 860 5100 0 1 {name=l284 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 5100 0 0 {name=Q61 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 5070 0 1 {name=l285 lab=dummy_m}
C {devices/lab_pin.sym} 1100 5100 0 0 {name=l286 lab=arm_rst}
C {devices/lab_pin.sym} 1140 5130 0 1 {name=l287 lab=dummy_master_h}
C {devices/lab_pin.sym} 1140 5100 0 1 {name=l288 lab=vss}
T {arm_rst at vdda beats the held high side} 1100 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 5100 0 0 {name=R23 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 5070 0 1 {name=l289 lab=vlat}
C {devices/lab_pin.sym} 1400 5130 0 1 {name=l290 lab=dummy_m}
T {3k rhigh, 300 mV under vlat} 1380 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 5100 0 0 {name=R24 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 5070 0 1 {name=l291 lab=vlat}
C {devices/lab_pin.sym} 1680 5130 0 1 {name=l292 lab=dummy_mb}
C {sg13g2_pr/npn13G2.sym} 1960 5100 0 0 {name=Q62 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 5070 0 1 {name=l293 lab=dummy_master_t}
C {devices/lab_pin.sym} 1940 5100 0 0 {name=l294 lab=vbn}
C {devices/lab_pin.sym} 1980 5130 0 1 {name=l295 lab=dummy_master_t_e}
C {devices/lab_pin.sym} 1980 5100 0 1 {name=l296 lab=vss}
T {0.1 mA, settles well inside half a period} 1940 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 5400 0 0 {name=R25 w=1e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 5370 0 1 {name=l297 lab=dummy_master_t_e}
C {devices/lab_pin.sym} 0 5430 0 1 {name=l298 lab=vss}
T {DUMMY ARM FLOP ON THE REFERENCE SLAVE} -40 5660 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 5800 0 0 {name=Q63 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 5770 0 1 {name=l299 lab=dummy_slave_s}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l300 lab=ref_clkn}
C {devices/lab_pin.sym} 20 5830 0 1 {name=l301 lab=dummy_slave_t}
C {devices/lab_pin.sym} 20 5800 0 1 {name=l302 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 5800 0 0 {name=Q64 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 5770 0 1 {name=l303 lab=dummy_qb}
C {devices/lab_pin.sym} 260 5800 0 0 {name=l304 lab=dummy_m}
C {devices/lab_pin.sym} 300 5830 0 1 {name=l305 lab=dummy_slave_s}
C {devices/lab_pin.sym} 300 5800 0 1 {name=l306 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 5800 0 0 {name=Q65 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 5770 0 1 {name=l307 lab=dummy_q}
C {devices/lab_pin.sym} 540 5800 0 0 {name=l308 lab=dummy_mb}
C {devices/lab_pin.sym} 580 5830 0 1 {name=l309 lab=dummy_slave_s}
C {devices/lab_pin.sym} 580 5800 0 1 {name=l310 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 5800 0 0 {name=Q66 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 5770 0 1 {name=l311 lab=dummy_slave_h}
C {devices/lab_pin.sym} 820 5800 0 0 {name=l312 lab=ref_clkp}
C {devices/lab_pin.sym} 860 5830 0 1 {name=l313 lab=dummy_slave_t}
C {devices/lab_pin.sym} 860 5800 0 1 {name=l314 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 5800 0 0 {name=Q67 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 5770 0 1 {name=l315 lab=dummy_qb}
C {devices/lab_pin.sym} 1100 5800 0 0 {name=l316 lab=dummy_q}
C {devices/lab_pin.sym} 1140 5830 0 1 {name=l317 lab=dummy_slave_h}
C {devices/lab_pin.sym} 1140 5800 0 1 {name=l318 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 5800 0 0 {name=Q68 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 5770 0 1 {name=l319 lab=dummy_q}
C {devices/lab_pin.sym} 1380 5800 0 0 {name=l320 lab=dummy_qb}
C {devices/lab_pin.sym} 1420 5830 0 1 {name=l321 lab=dummy_slave_h}
C {devices/lab_pin.sym} 1420 5800 0 1 {name=l322 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 5800 0 0 {name=Q69 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 5770 0 1 {name=l323 lab=dummy_q}
C {devices/lab_pin.sym} 1660 5800 0 0 {name=l324 lab=arm_rst}
C {devices/lab_pin.sym} 1700 5830 0 1 {name=l325 lab=dummy_slave_h}
C {devices/lab_pin.sym} 1700 5800 0 1 {name=l326 lab=vss}
T {arm_rst at vdda beats the held high side} 1660 5850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1960 5800 0 0 {name=R26 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 5770 0 1 {name=l327 lab=vlat}
C {devices/lab_pin.sym} 1960 5830 0 1 {name=l328 lab=dummy_q}
T {3k rhigh, 300 mV under vlat} 1940 5850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 6100 0 0 {name=R27 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 6070 0 1 {name=l329 lab=vlat}
C {devices/lab_pin.sym} 0 6130 0 1 {name=l330 lab=dummy_qb}
C {sg13g2_pr/npn13G2.sym} 280 6100 0 0 {name=Q70 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 6070 0 1 {name=l331 lab=dummy_slave_t}
C {devices/lab_pin.sym} 260 6100 0 0 {name=l332 lab=vbn}
C {devices/lab_pin.sym} 300 6130 0 1 {name=l333 lab=dummy_slave_t_e}
C {devices/lab_pin.sym} 300 6100 0 1 {name=l334 lab=vss}
T {0.1 mA, settles well inside half a period} 260 6150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 6100 0 0 {name=R28 w=1e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 6070 0 1 {name=l335 lab=dummy_slave_t_e}
C {devices/lab_pin.sym} 560 6130 0 1 {name=l336 lab=vss}
T {DISARM BUFFER} -40 6360 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 6500 0 0 {name=Q71 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 6470 0 1 {name=l337 lab=disarm}
C {devices/lab_pin.sym} -20 6500 0 0 {name=l338 lab=arm_q}
C {devices/lab_pin.sym} 20 6530 0 1 {name=l339 lab=disarm_t}
C {devices/lab_pin.sym} 20 6500 0 1 {name=l340 lab=vss}
T {disarm must reach vdda, above the latch highs} -20 6550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 6500 0 0 {name=Q72 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 6470 0 1 {name=l341 lab=armed}
C {devices/lab_pin.sym} 260 6500 0 0 {name=l342 lab=arm_qb}
C {devices/lab_pin.sym} 300 6530 0 1 {name=l343 lab=disarm_t}
C {devices/lab_pin.sym} 300 6500 0 1 {name=l344 lab=vss}
C {sg13g2_pr/rhigh.sym} 560 6500 0 0 {name=R29 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 6470 0 1 {name=l345 lab=vdda}
C {devices/lab_pin.sym} 560 6530 0 1 {name=l346 lab=disarm}
C {sg13g2_pr/rhigh.sym} 840 6500 0 0 {name=R30 w=0.5e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 6470 0 1 {name=l347 lab=vdda}
C {devices/lab_pin.sym} 840 6530 0 1 {name=l348 lab=armed}
C {sg13g2_pr/npn13G2.sym} 1120 6500 0 0 {name=Q73 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 6470 0 1 {name=l349 lab=disarm_t}
C {devices/lab_pin.sym} 1100 6500 0 0 {name=l350 lab=vbn}
C {devices/lab_pin.sym} 1140 6530 0 1 {name=l351 lab=disarm_t_e}
C {devices/lab_pin.sym} 1140 6500 0 1 {name=l352 lab=vss}
C {sg13g2_pr/rhigh.sym} 1400 6500 0 0 {name=R31 w=1e-6 l=0.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 6470 0 1 {name=l353 lab=disarm_t_e}
C {devices/lab_pin.sym} 1400 6530 0 1 {name=l354 lab=vss}
T {RESET GATE} -40 6760 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 6900 0 0 {name=Q74 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 6870 0 1 {name=l355 lab=rst}
C {devices/lab_pin.sym} -20 6900 0 0 {name=l356 lab=upn}
C {devices/lab_pin.sym} 20 6930 0 1 {name=l357 lab=nor_t}
C {devices/lab_pin.sym} 20 6900 0 1 {name=l358 lab=vss}
T {rst reaches vdda only while up and dn are high} -20 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 6900 0 0 {name=Q75 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 6870 0 1 {name=l359 lab=rst}
C {devices/lab_pin.sym} 260 6900 0 0 {name=l360 lab=dnn}
C {devices/lab_pin.sym} 300 6930 0 1 {name=l361 lab=nor_t}
C {devices/lab_pin.sym} 300 6900 0 1 {name=l362 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 6900 0 0 {name=Q76 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 6870 0 1 {name=l363 lab=rstb}
C {devices/lab_pin.sym} 540 6900 0 0 {name=l364 lab=vmid}
C {devices/lab_pin.sym} 580 6930 0 1 {name=l365 lab=nor_t}
C {devices/lab_pin.sym} 580 6900 0 1 {name=l366 lab=vss}
T {threshold at mid swing} 540 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 6900 0 0 {name=R32 w=2e-6 l=1.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 6870 0 1 {name=l367 lab=vdda}
C {devices/lab_pin.sym} 840 6930 0 1 {name=l368 lab=rst}
T {1.1k, 0.45 V swing ends under vmid} 820 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 6900 0 0 {name=R33 w=2e-6 l=1.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 6870 0 1 {name=l369 lab=vdda}
C {devices/lab_pin.sym} 1120 6930 0 1 {name=l370 lab=rstb}
C {sg13g2_pr/npn13G2.sym} 1400 6900 0 0 {name=Q77 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 6870 0 1 {name=l371 lab=nor_t}
C {devices/lab_pin.sym} 1380 6900 0 0 {name=l372 lab=vbn}
C {devices/lab_pin.sym} 1420 6930 0 1 {name=l373 lab=nor_t_e}
C {devices/lab_pin.sym} 1420 6900 0 1 {name=l374 lab=vss}
T {rsil and rhigh in series: rst swings wider and resets later at the fast corner, which holds the pulse in 50 to 80 ps at the typical, slow and fast corners} 1380 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 6900 0 0 {name=R34 w=1e-6 l=13.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 6870 0 1 {name=l375 lab=nor_t_e}
C {devices/lab_pin.sym} 1680 6930 0 1 {name=l376 lab=nor_t_m}
C {sg13g2_pr/rhigh.sym} 1960 6900 0 0 {name=R35 w=12e-6 l=0.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 6870 0 1 {name=l377 lab=nor_t_m}
C {devices/lab_pin.sym} 1960 6930 0 1 {name=l378 lab=vss}
T {LEVELS} -40 7160 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 7300 0 0 {name=R36 w=12e-6 l=0.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 7270 0 1 {name=l379 lab=vdda}
C {devices/lab_pin.sym} 0 7330 0 1 {name=l380 lab=vlat}
T {about 125 ohm, latch highs sit 150 mV under vdda so that a reset at vdda wins} -20 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 280 7300 0 0 {name=R37 w=0.5e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 7270 0 1 {name=l381 lab=upp}
C {devices/lab_pin.sym} 280 7330 0 1 {name=l382 lab=vmid}
T {10k, vmid is the mean of the outputs} 260 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 7300 0 0 {name=R38 w=0.5e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 7270 0 1 {name=l383 lab=upn}
C {devices/lab_pin.sym} 560 7330 0 1 {name=l384 lab=vmid}
T {10k, vmid is the mean of the outputs} 540 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 7300 0 0 {name=R39 w=0.5e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 7270 0 1 {name=l385 lab=dnp}
C {devices/lab_pin.sym} 840 7330 0 1 {name=l386 lab=vmid}
T {10k, vmid is the mean of the outputs} 820 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 7300 0 0 {name=R40 w=0.5e-6 l=3.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 7270 0 1 {name=l387 lab=dnn}
C {devices/lab_pin.sym} 1120 7330 0 1 {name=l388 lab=vmid}
T {10k, vmid is the mean of the outputs} 1100 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 7300 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 7270 0 1 {name=l389 lab=vdda}
C {devices/lab_pin.sym} 1400 7330 0 1 {name=l390 lab=vmid}
T {holds vmid while the reset gate switches} 1380 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 7300 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 7270 0 1 {name=l391 lab=vdda}
C {devices/lab_pin.sym} 1680 7330 0 1 {name=l392 lab=vlat}
T {ENABLE} -40 7560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 7700 0 0 {name=R41 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 7670 0 1 {name=l393 lab=vdda}
C {devices/lab_pin.sym} 0 7730 0 1 {name=l394 lab=arm_rst}
T {6k} -20 7750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 7700 0 0 {name=M1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 7670 0 1 {name=l395 lab=arm_rst}
C {devices/lab_pin.sym} 260 7700 0 0 {name=l396 lab=en}
C {devices/lab_pin.sym} 300 7730 0 1 {name=l397 lab=arm_rst_d}
C {devices/lab_pin.sym} 300 7700 0 1 {name=l398 lab=vss}
T {en switch} 260 7750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 7700 0 0 {name=R42 w=0.5e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 7670 0 1 {name=l399 lab=arm_rst_d}
C {devices/lab_pin.sym} 560 7730 0 1 {name=l400 lab=vss}
T {18k, arm_rst near 0.75 vdda while en is high} 540 7750 0 0 0.2 0.2 {}
