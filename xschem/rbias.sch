v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vbg}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RL w=1e-6 l=84u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=rep}
T {same load as dstage} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=rep}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=high}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=tr}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
T {on side of the pair} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -150 -100 0 0 {name=RH w=1e-6 l=84u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 -130 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} -150 -70 0 1 {name=l8 lab=high}
T {base fed through a load, as from the stage before} -90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=tr}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=et}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {unit tail} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 330 0 0 {name=RT w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 lab=et}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rsil.sym} 300 200 0 0 {name=R1 w=0.5e-6 l=300e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l15 lab=e}
C {devices/lab_pin.sym} 300 230 0 1 {name=l16 lab=vss}
T {vbg / R1 sets the reference current} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -200 0 0 {name=R2 w=0.5e-6 l=300e-6 model=rsil body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l18 lab=c}
T {m=4 gives R1 / 4, so c sits vbg / 4 below vdda} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MVI l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=e}
C {devices/lab_pin.sym} 280 0 0 0 {name=l20 lab=a1o}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 lab=c}
C {devices/lab_pin.sym} 320 0 0 1 {name=l22 lab=c}
T {passes all of its current, unlike an npn} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l23 lab=a1d}
C {devices/lab_pin.sym} 580 0 0 0 {name=l24 lab=e}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=a1t}
C {devices/lab_pin.sym} 620 0 0 1 {name=l26 lab=vss}
T {forces e to vbg} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 lab=a1o}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 lab=vbg}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 lab=a1t}
C {devices/lab_pin.sym} 820 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RTA w=1e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l31 lab=a1t}
C {devices/lab_pin.sym} 700 230 0 1 {name=l32 lab=vss}
T {resistor tail, needs no vbn at start-up} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MA1 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l33 lab=a1d}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 lab=a1d}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MA2 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l37 lab=a1o}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l38 lab=a1d}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l42 lab=a1o}
T {dominant pole} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 300 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l44 lab=rep}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l45 lab=repl}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l46 lab=vss}
T {level shift keeps the pair out of saturation} 1360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 450 0 0 {name=RL1 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l47 lab=repl}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l51 lab=cl}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1520 450 0 0 {name=RL2 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l53 lab=cl}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l55 lab=a2d}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l56 lab=repl}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l57 lab=a2t}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l58 lab=vss}
T {compares replica drop with the reference} 1360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l59 lab=a2o}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l60 lab=cl}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l61 lab=a2t}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RTB w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l63 lab=a2t}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l64 lab=vss}
T {resistor tail, needs no vbn at start-up} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MB1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l65 lab=a2d}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l66 lab=a2d}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MB2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l69 lab=a2o}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l70 lab=a2d}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l73 lab=a2o}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l74 lab=vss}
T {dominant pole, vbn load is 3 pF} 1760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l76 lab=a2o}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l78 lab=vss}
T {emitter follower, sources all tail base current} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 200 0 0 {name=RF w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l79 lab=vbn}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l80 lab=vss}
T {pull-down, about 0.6 mA} 2080 180 0 0 0.2 0.2 {}
