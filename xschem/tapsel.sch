v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=t1p}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=t1n}
C {devices/ipin.sym} -200 -600 0 0 {name=p2 lab=t2p}
C {devices/ipin.sym} -100 -600 0 0 {name=p3 lab=t2n}
C {devices/ipin.sym} 0 -600 0 0 {name=p4 lab=t3p}
C {devices/ipin.sym} 100 -600 0 0 {name=p5 lab=t3n}
C {devices/ipin.sym} 200 -600 0 0 {name=p6 lab=t4p}
C {devices/ipin.sym} 300 -600 0 0 {name=p7 lab=t4n}
C {devices/ipin.sym} 400 -600 0 0 {name=p8 lab=sela0}
C {devices/ipin.sym} 500 -600 0 0 {name=p9 lab=sela1}
C {devices/ipin.sym} -400 -650 0 0 {name=p10 lab=selb0}
C {devices/ipin.sym} -300 -650 0 0 {name=p11 lab=selb1}
C {devices/opin.sym} -200 -650 0 0 {name=p12 lab=ap}
C {devices/opin.sym} -100 -650 0 0 {name=p13 lab=an}
C {devices/opin.sym} 0 -650 0 0 {name=p14 lab=bp}
C {devices/opin.sym} 100 -650 0 0 {name=p15 lab=bn}
C {devices/iopin.sym} 200 -650 0 0 {name=p16 lab=vbn}
C {devices/iopin.sym} 300 -650 0 0 {name=p17 lab=vdda}
C {devices/iopin.sym} 400 -650 0 0 {name=p18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=t1p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=f1p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {efb input, follower and unit tail} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=QFT1p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=f1p}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=ef1p}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} 20 260 0 0 {name=RF1p w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=ef1p}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=vss}
T {unit tail 0.5 mA} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QF1n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=t1n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=f1n}
C {devices/lab_pin.sym} 220 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 150 0 0 {name=QFT1n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l15 lab=f1n}
C {devices/lab_pin.sym} 180 150 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 220 180 0 1 {name=l17 lab=ef1n}
C {devices/lab_pin.sym} 220 150 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rsil.sym} 220 260 0 0 {name=RF1n w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 lab=ef1n}
C {devices/lab_pin.sym} 220 290 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QF2p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=t2p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=f2p}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 150 0 0 {name=QFT2p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l25 lab=f2p}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 180 0 1 {name=l27 lab=ef2p}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rsil.sym} 420 260 0 0 {name=RF2p w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l29 lab=ef2p}
C {devices/lab_pin.sym} 420 290 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QF2n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 lab=t2n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l33 lab=f2n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 150 0 0 {name=QFT2n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l35 lab=f2n}
C {devices/lab_pin.sym} 580 150 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 620 180 0 1 {name=l37 lab=ef2n}
C {devices/lab_pin.sym} 620 150 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 620 260 0 0 {name=RF2n w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=ef2n}
C {devices/lab_pin.sym} 620 290 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QF3p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=t3p}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 lab=f3p}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 150 0 0 {name=QFT3p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l45 lab=f3p}
C {devices/lab_pin.sym} 780 150 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 820 180 0 1 {name=l47 lab=ef3p}
C {devices/lab_pin.sym} 820 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rsil.sym} 820 260 0 0 {name=RF3p w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l49 lab=ef3p}
C {devices/lab_pin.sym} 820 290 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QF3n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l52 lab=t3n}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l53 lab=f3n}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 150 0 0 {name=QFT3n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l55 lab=f3n}
C {devices/lab_pin.sym} 980 150 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l57 lab=ef3n}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rsil.sym} 1020 260 0 0 {name=RF3n w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l59 lab=ef3n}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QF4p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 lab=t4p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l63 lab=f4p}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 150 0 0 {name=QFT4p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l65 lab=f4p}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l67 lab=ef4p}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rsil.sym} 1220 260 0 0 {name=RF4p w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l69 lab=ef4p}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF4n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 lab=t4n}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l73 lab=f4n}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 150 0 0 {name=QFT4n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l75 lab=f4n}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l77 lab=ef4n}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rsil.sym} 1420 260 0 0 {name=RF4n w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l79 lab=ef4n}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QA0P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l81 lab=can}
C {devices/lab_pin.sym} -20 500 0 0 {name=l82 lab=f2p}
C {devices/lab_pin.sym} 20 530 0 1 {name=l83 lab=ea0}
C {devices/lab_pin.sym} 20 500 0 1 {name=l84 lab=vss}
T {mux pair, straight} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 500 0 0 {name=QA0N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 470 0 1 {name=l85 lab=cap}
C {devices/lab_pin.sym} 80 500 0 0 {name=l86 lab=f2n}
C {devices/lab_pin.sym} 120 530 0 1 {name=l87 lab=ea0}
C {devices/lab_pin.sym} 120 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 650 0 0 {name=QA0T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 620 0 1 {name=l89 lab=ea0}
C {devices/lab_pin.sym} -20 650 0 0 {name=l90 lab=ga0}
C {devices/lab_pin.sym} 20 680 0 1 {name=l91 lab=ra0}
C {devices/lab_pin.sym} 20 650 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rsil.sym} 20 760 0 0 {name=RA0T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l93 lab=ra0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l94 lab=vss}
T {unit tail, base switched} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MA0S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l95 lab=vbn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l96 lab=sela1b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l97 lab=ha0}
C {devices/lab_pin.sym} 20 900 0 1 {name=l98 lab=vss}
T {pass from vbn, base current only} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MA0S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l99 lab=ha0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l100 lab=sela0b}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l101 lab=ga0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 900 0 0 {name=MA0D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 1 {name=l103 lab=ga0}
C {devices/lab_pin.sym} 100 900 0 0 {name=l104 lab=sela1}
C {devices/lab_pin.sym} 140 930 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 140 900 0 1 {name=l106 lab=vss}
T {holds an idle tail off} 180 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1000 0 0 {name=MA0D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 970 0 1 {name=l107 lab=ga0}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l108 lab=sela0}
C {devices/lab_pin.sym} 140 1030 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 140 1000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=QA1P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 470 0 1 {name=l111 lab=can}
C {devices/lab_pin.sym} 280 500 0 0 {name=l112 lab=f4p}
C {devices/lab_pin.sym} 320 530 0 1 {name=l113 lab=ea1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=QA1N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 470 0 1 {name=l115 lab=cap}
C {devices/lab_pin.sym} 380 500 0 0 {name=l116 lab=f4n}
C {devices/lab_pin.sym} 420 530 0 1 {name=l117 lab=ea1}
C {devices/lab_pin.sym} 420 500 0 1 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 650 0 0 {name=QA1T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 620 0 1 {name=l119 lab=ea1}
C {devices/lab_pin.sym} 280 650 0 0 {name=l120 lab=ga1}
C {devices/lab_pin.sym} 320 680 0 1 {name=l121 lab=ra1}
C {devices/lab_pin.sym} 320 650 0 1 {name=l122 lab=vss}
C {sg13g2_pr/rsil.sym} 320 760 0 0 {name=RA1T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l123 lab=ra1}
C {devices/lab_pin.sym} 320 790 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MA1S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l125 lab=vbn}
C {devices/lab_pin.sym} 280 900 0 0 {name=l126 lab=sela1b}
C {devices/lab_pin.sym} 320 930 0 1 {name=l127 lab=ha1}
C {devices/lab_pin.sym} 320 900 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MA1S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l129 lab=ha1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l130 lab=sela0}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l131 lab=ga1}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MA1D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 1 {name=l133 lab=ga1}
C {devices/lab_pin.sym} 400 900 0 0 {name=l134 lab=sela1}
C {devices/lab_pin.sym} 440 930 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 440 900 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MA1D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l137 lab=ga1}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l138 lab=sela0b}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=QA2P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 470 0 1 {name=l141 lab=cap}
C {devices/lab_pin.sym} 580 500 0 0 {name=l142 lab=f2p}
C {devices/lab_pin.sym} 620 530 0 1 {name=l143 lab=ea2}
C {devices/lab_pin.sym} 620 500 0 1 {name=l144 lab=vss}
T {mux pair, crossed for the inverted tap; t6 decodes 11 and t8 decodes 10, so the selects are Gray coded} 660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 500 0 0 {name=QA2N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 470 0 1 {name=l145 lab=can}
C {devices/lab_pin.sym} 680 500 0 0 {name=l146 lab=f2n}
C {devices/lab_pin.sym} 720 530 0 1 {name=l147 lab=ea2}
C {devices/lab_pin.sym} 720 500 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 650 0 0 {name=QA2T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 620 0 1 {name=l149 lab=ea2}
C {devices/lab_pin.sym} 580 650 0 0 {name=l150 lab=ga2}
C {devices/lab_pin.sym} 620 680 0 1 {name=l151 lab=ra2}
C {devices/lab_pin.sym} 620 650 0 1 {name=l152 lab=vss}
C {sg13g2_pr/rsil.sym} 620 760 0 0 {name=RA2T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 730 0 1 {name=l153 lab=ra2}
C {devices/lab_pin.sym} 620 790 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MA2S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l155 lab=vbn}
C {devices/lab_pin.sym} 580 900 0 0 {name=l156 lab=sela1}
C {devices/lab_pin.sym} 620 930 0 1 {name=l157 lab=ha2}
C {devices/lab_pin.sym} 620 900 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MA2S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l159 lab=ha2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l160 lab=sela0}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l161 lab=ga2}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MA2D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l163 lab=ga2}
C {devices/lab_pin.sym} 700 900 0 0 {name=l164 lab=sela1b}
C {devices/lab_pin.sym} 740 930 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 740 900 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MA2D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l167 lab=ga2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l168 lab=sela0b}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=QA3P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l171 lab=cap}
C {devices/lab_pin.sym} 880 500 0 0 {name=l172 lab=f4p}
C {devices/lab_pin.sym} 920 530 0 1 {name=l173 lab=ea3}
C {devices/lab_pin.sym} 920 500 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 500 0 0 {name=QA3N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l175 lab=can}
C {devices/lab_pin.sym} 980 500 0 0 {name=l176 lab=f4n}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l177 lab=ea3}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 650 0 0 {name=QA3T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 620 0 1 {name=l179 lab=ea3}
C {devices/lab_pin.sym} 880 650 0 0 {name=l180 lab=ga3}
C {devices/lab_pin.sym} 920 680 0 1 {name=l181 lab=ra3}
C {devices/lab_pin.sym} 920 650 0 1 {name=l182 lab=vss}
C {sg13g2_pr/rsil.sym} 920 760 0 0 {name=RA3T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 730 0 1 {name=l183 lab=ra3}
C {devices/lab_pin.sym} 920 790 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MA3S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l185 lab=vbn}
C {devices/lab_pin.sym} 880 900 0 0 {name=l186 lab=sela1}
C {devices/lab_pin.sym} 920 930 0 1 {name=l187 lab=ha3}
C {devices/lab_pin.sym} 920 900 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MA3S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l189 lab=ha3}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l190 lab=sela0b}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l191 lab=ga3}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 900 0 0 {name=MA3D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l193 lab=ga3}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l194 lab=sela1b}
C {devices/lab_pin.sym} 1040 930 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1000 0 0 {name=MA3D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l197 lab=ga3}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l198 lab=sela0}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1040 1000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 500 0 0 {name=MIA0P l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l201 lab=sela0b}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l202 lab=sela0}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l203 lab=vdda}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l204 lab=vdda}
T {select complement} 2660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MIA0N l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l205 lab=sela0b}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l206 lab=sela0}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 500 0 0 {name=MIA1P l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l209 lab=sela1b}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l210 lab=sela1}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MIA1N l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l213 lab=sela1b}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l214 lab=sela1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l216 lab=vss}
C {sg13g2_pr/rsil.sym} 3600 500 0 0 {name=RLAP w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 470 0 1 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 3600 530 0 1 {name=l218 lab=cap}
T {load, 300 mV at 0.5 mA} 3640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 650 0 0 {name=CLAP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 620 0 1 {name=l219 lab=cap}
C {devices/lab_pin.sym} 3600 680 0 1 {name=l220 lab=vdda}
T {600 fF, pole near 0.4 GHz, so the cells mix near-triangular edges and their code-dependent load barely moves the phase} 3640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 800 0 0 {name=CCAP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l221 lab=cap}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l222 lab=ap}
T {2 pF, the band limit would turn any offset or tap duty error into timing} 3640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3600 950 0 0 {name=RBAP w=1e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 920 0 1 {name=l223 lab=ap}
C {devices/lab_pin.sym} 3600 980 0 1 {name=l224 lab=cmref}
T {500 ohm to the replica, DC restored in under 1 ns} 3640 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3750 500 0 0 {name=RLAN w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3750 470 0 1 {name=l225 lab=vdda}
C {devices/lab_pin.sym} 3750 530 0 1 {name=l226 lab=can}
C {sg13g2_pr/cap_cmim.sym} 3750 650 0 0 {name=CLAN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 620 0 1 {name=l227 lab=can}
C {devices/lab_pin.sym} 3750 680 0 1 {name=l228 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 3750 800 0 0 {name=CCAN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 770 0 1 {name=l229 lab=can}
C {devices/lab_pin.sym} 3750 830 0 1 {name=l230 lab=an}
C {sg13g2_pr/rsil.sym} 3750 950 0 0 {name=RBAN w=1e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3750 920 0 1 {name=l231 lab=an}
C {devices/lab_pin.sym} 3750 980 0 1 {name=l232 lab=cmref}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=QB0P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l233 lab=cbn}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l234 lab=f1p}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l235 lab=eb0}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l236 lab=vss}
T {mux pair, straight} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 500 0 0 {name=QB0N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l237 lab=cbp}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l238 lab=f1n}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l239 lab=eb0}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 650 0 0 {name=QB0T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l241 lab=eb0}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l242 lab=gb0}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l243 lab=rb0}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l244 lab=vss}
C {sg13g2_pr/rsil.sym} 1220 760 0 0 {name=RB0T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l245 lab=rb0}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l246 lab=vss}
T {unit tail, base switched} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MB0S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l247 lab=vbn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l248 lab=selb1b}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l249 lab=hb0}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l250 lab=vss}
T {pass from vbn, base current only} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MB0S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l251 lab=hb0}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l252 lab=selb0b}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l253 lab=gb0}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 900 0 0 {name=MB0D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 870 0 1 {name=l255 lab=gb0}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l256 lab=selb1}
C {devices/lab_pin.sym} 1340 930 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l258 lab=vss}
T {holds an idle tail off} 1380 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1000 0 0 {name=MB0D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 970 0 1 {name=l259 lab=gb0}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l260 lab=selb0}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l262 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 500 0 0 {name=QB1P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l263 lab=cbn}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l264 lab=f3p}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l265 lab=eb1}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l266 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 500 0 0 {name=QB1N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l267 lab=cbp}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l268 lab=f3n}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l269 lab=eb1}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l270 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 650 0 0 {name=QB1T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l271 lab=eb1}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l272 lab=gb1}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l273 lab=rb1}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l274 lab=vss}
C {sg13g2_pr/rsil.sym} 1520 760 0 0 {name=RB1T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l275 lab=rb1}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MB1S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l277 lab=vbn}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l278 lab=selb1b}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l279 lab=hb1}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MB1S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l281 lab=hb1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l282 lab=selb0}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l283 lab=gb1}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 900 0 0 {name=MB1D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 870 0 1 {name=l285 lab=gb1}
C {devices/lab_pin.sym} 1600 900 0 0 {name=l286 lab=selb1}
C {devices/lab_pin.sym} 1640 930 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1640 900 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1000 0 0 {name=MB1D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 970 0 1 {name=l289 lab=gb1}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l290 lab=selb0b}
C {devices/lab_pin.sym} 1640 1030 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l292 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 500 0 0 {name=QB2P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l293 lab=cbp}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l294 lab=f1p}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l295 lab=eb2}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l296 lab=vss}
T {mux pair, crossed for the inverted tap; t5 decodes 11 and t7 decodes 10, so the selects are Gray coded} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 500 0 0 {name=QB2N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l297 lab=cbn}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l298 lab=f1n}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l299 lab=eb2}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l300 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 650 0 0 {name=QB2T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l301 lab=eb2}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l302 lab=gb2}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l303 lab=rb2}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l304 lab=vss}
C {sg13g2_pr/rsil.sym} 1820 760 0 0 {name=RB2T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l305 lab=rb2}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=MB2S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l307 lab=vbn}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l308 lab=selb1}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l309 lab=hb2}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MB2S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l311 lab=hb2}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l312 lab=selb0}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l313 lab=gb2}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 900 0 0 {name=MB2D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l315 lab=gb2}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l316 lab=selb1b}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 1940 900 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1000 0 0 {name=MB2D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l319 lab=gb2}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l320 lab=selb0b}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l322 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 500 0 0 {name=QB3P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l323 lab=cbp}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l324 lab=f3p}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l325 lab=eb3}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l326 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 500 0 0 {name=QB3N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l327 lab=cbn}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l328 lab=f3n}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l329 lab=eb3}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l330 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 650 0 0 {name=QB3T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l331 lab=eb3}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l332 lab=gb3}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l333 lab=rb3}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l334 lab=vss}
C {sg13g2_pr/rsil.sym} 2120 760 0 0 {name=RB3T w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l335 lab=rb3}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MB3S1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l337 lab=vbn}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l338 lab=selb1}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l339 lab=hb3}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MB3S0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l341 lab=hb3}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l342 lab=selb0b}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l343 lab=gb3}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 900 0 0 {name=MB3D1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 870 0 1 {name=l345 lab=gb3}
C {devices/lab_pin.sym} 2200 900 0 0 {name=l346 lab=selb1b}
C {devices/lab_pin.sym} 2240 930 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 2240 900 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 1000 0 0 {name=MB3D0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l349 lab=gb3}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l350 lab=selb0}
C {devices/lab_pin.sym} 2240 1030 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2240 1000 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=MIB0P l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l353 lab=selb0b}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l354 lab=selb0}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l355 lab=vdda}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l356 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MIB0N l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l357 lab=selb0b}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l358 lab=selb0}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 500 0 0 {name=MIB1P l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l361 lab=selb1b}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l362 lab=selb1}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l363 lab=vdda}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l364 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 600 0 0 {name=MIB1N l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l365 lab=selb1b}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l366 lab=selb1}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l368 lab=vss}
C {sg13g2_pr/rsil.sym} 4500 500 0 0 {name=RLBP w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 470 0 1 {name=l369 lab=vdda}
C {devices/lab_pin.sym} 4500 530 0 1 {name=l370 lab=cbp}
T {load, 300 mV at 0.5 mA} 4540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 650 0 0 {name=CLBP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 620 0 1 {name=l371 lab=cbp}
C {devices/lab_pin.sym} 4500 680 0 1 {name=l372 lab=vdda}
T {600 fF, pole near 0.4 GHz, so the cells mix near-triangular edges and their code-dependent load barely moves the phase} 4540 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 800 0 0 {name=CCBP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 770 0 1 {name=l373 lab=cbp}
C {devices/lab_pin.sym} 4500 830 0 1 {name=l374 lab=bp}
T {2 pF, the band limit would turn any offset or tap duty error into timing} 4540 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 4500 950 0 0 {name=RBBP w=1e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 920 0 1 {name=l375 lab=bp}
C {devices/lab_pin.sym} 4500 980 0 1 {name=l376 lab=cmref}
T {500 ohm to the replica, DC restored in under 1 ns} 4540 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 4650 500 0 0 {name=RLBN w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4650 470 0 1 {name=l377 lab=vdda}
C {devices/lab_pin.sym} 4650 530 0 1 {name=l378 lab=cbn}
C {sg13g2_pr/cap_cmim.sym} 4650 650 0 0 {name=CLBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4650 620 0 1 {name=l379 lab=cbn}
C {devices/lab_pin.sym} 4650 680 0 1 {name=l380 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 4650 800 0 0 {name=CCBN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4650 770 0 1 {name=l381 lab=cbn}
C {devices/lab_pin.sym} 4650 830 0 1 {name=l382 lab=bn}
C {sg13g2_pr/rsil.sym} 4650 950 0 0 {name=RBBN w=1e-6 l=70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4650 920 0 1 {name=l383 lab=bn}
C {devices/lab_pin.sym} 4650 980 0 1 {name=l384 lab=cmref}
C {sg13g2_pr/rsil.sym} 5400 500 0 0 {name=RR w=2e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5400 470 0 1 {name=l385 lab=vdda}
C {devices/lab_pin.sym} 5400 530 0 1 {name=l386 lab=cmref}
T {replica of the load common mode, 150 mV below vdda} 5440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5400 650 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5420 620 0 1 {name=l387 lab=cmref}
C {devices/lab_pin.sym} 5380 650 0 0 {name=l388 lab=vbn}
C {devices/lab_pin.sym} 5420 680 0 1 {name=l389 lab=rr}
C {devices/lab_pin.sym} 5420 650 0 1 {name=l390 lab=vss}
C {sg13g2_pr/rsil.sym} 5420 760 0 0 {name=RRT w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5420 730 0 1 {name=l391 lab=rr}
C {devices/lab_pin.sym} 5420 790 0 1 {name=l392 lab=vss}
T {unit tail} 5460 720 0 0 0.2 0.2 {}
