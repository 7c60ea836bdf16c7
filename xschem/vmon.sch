v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=v2p0}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=v1p1}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=hi}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=lo}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=vddl}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
T {BIAS} -40 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=bias_e}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {about 10 uA} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 70 0 1 {name=l5 lab=bias_e}
C {devices/lab_pin.sym} 280 130 0 1 {name=l6 lab=vss}
T {20k} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=M1 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 130 0 1 {name=l7 lab=bias_p}
C {devices/lab_pin.sym} 540 100 0 0 {name=l8 lab=bias_p}
C {devices/lab_pin.sym} 580 70 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 100 0 1 {name=l10 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 100 0 0 {name=M2 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=bias_n}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=bias_p}
C {devices/lab_pin.sym} 860 70 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 860 100 0 1 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=M3 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l15 lab=bias_n}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=bias_n}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l18 lab=vss}
T {low density, tails run at 0.2 V} 1100 150 0 0 0.2 0.2 {}
T {HIGH COMPARATOR} -40 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M4 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 lab=high_a}
C {devices/lab_pin.sym} -20 500 0 0 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 20 530 0 1 {name=l21 lab=high_s}
C {devices/lab_pin.sym} 20 500 0 1 {name=l22 lab=vss}
T {MOS input, no current from vctrl} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 500 0 0 {name=M5 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l23 lab=high_b}
C {devices/lab_pin.sym} 260 500 0 0 {name=l24 lab=v2p0}
C {devices/lab_pin.sym} 300 530 0 1 {name=l25 lab=high_s}
C {devices/lab_pin.sym} 300 500 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 500 0 0 {name=M6 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 1 {name=l27 lab=high_s}
C {devices/lab_pin.sym} 540 500 0 0 {name=l28 lab=bias_n}
C {devices/lab_pin.sym} 580 530 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 580 500 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 500 0 0 {name=M7 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 530 0 1 {name=l31 lab=high_b}
C {devices/lab_pin.sym} 820 500 0 0 {name=l32 lab=high_b}
C {devices/lab_pin.sym} 860 470 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 860 500 0 1 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 500 0 0 {name=M8 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l35 lab=high_a}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l36 lab=high_b}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l38 lab=vdda}
T {a falls when plus wins} 1100 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=M9 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l39 lab=high_g}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l40 lab=high_a}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l42 lab=vdda}
T {about 10 uA when a sits at the pair's source} 1380 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 500 0 0 {name=M10 l=1e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l43 lab=high_g}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l44 lab=high_g}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 500 0 0 {name=M11 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 470 0 1 {name=l47 lab=high_c}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l48 lab=high_g}
C {devices/lab_pin.sym} 1980 530 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l50 lab=vss}
T {twice the second stage, hands the decision to vddl} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l51 lab=vddl}
C {devices/lab_pin.sym} 0 830 0 1 {name=l52 lab=high_c}
T {100k, 12 uA pull-up} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 800 0 0 {name=M12 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l53 lab=hi}
C {devices/lab_pin.sym} 260 800 0 0 {name=l54 lab=high_c}
C {devices/lab_pin.sym} 300 770 0 1 {name=l55 lab=vddl}
C {devices/lab_pin.sym} 300 800 0 1 {name=l56 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=M13 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 770 0 1 {name=l57 lab=hi}
C {devices/lab_pin.sym} 540 800 0 0 {name=l58 lab=high_c}
C {devices/lab_pin.sym} 580 830 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 580 800 0 1 {name=l60 lab=vss}
T {LOW COMPARATOR} -40 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M14 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=low_a}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=v1p1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=low_s}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
T {MOS input, no current from vctrl} -20 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1200 0 0 {name=M15 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l65 lab=low_b}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l67 lab=low_s}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=M16 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l69 lab=low_s}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l70 lab=bias_n}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=M17 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l73 lab=low_b}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l74 lab=low_b}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1200 0 0 {name=M18 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l77 lab=low_a}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l78 lab=low_b}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l80 lab=vdda}
T {a falls when plus wins} 1100 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=M19 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l81 lab=low_g}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 lab=low_a}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 lab=vdda}
T {about 10 uA when a sits at the pair's source} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M20 l=1e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l85 lab=low_g}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l86 lab=low_g}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1200 0 0 {name=M21 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 1 {name=l89 lab=low_c}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l90 lab=low_g}
C {devices/lab_pin.sym} 1980 1230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l92 lab=vss}
T {twice the second stage, hands the decision to vddl} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l93 lab=vddl}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l94 lab=low_c}
T {100k, 12 uA pull-up} -20 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1500 0 0 {name=M22 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l95 lab=lo}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l96 lab=low_c}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l97 lab=vddl}
C {devices/lab_pin.sym} 300 1500 0 1 {name=l98 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1500 0 0 {name=M23 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1470 0 1 {name=l99 lab=lo}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l100 lab=low_c}
C {devices/lab_pin.sym} 580 1530 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l102 lab=vss}
