v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -280 -400 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -160 -400 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -40 -400 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} 80 -400 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 200 -400 0 0 {name=p5 lab=vddl}
C {devices/iopin.sym} 320 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=fp}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {shift keeps the pair collectors above their bases} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QTFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p11 lab=fp}
C {devices/lab_pin.sym} 380 0 0 0 {name=p12 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=p13 lab=efp}
C {devices/lab_pin.sym} 420 0 0 1 {name=p14 lab=vss}
T {0.14 mA drives one base at 0.75 GHz} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RTFP w=0.5e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p15 lab=efp}
C {devices/lab_pin.sym} 800 30 0 1 {name=p16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p17 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p18 lab=inn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p19 lab=fn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QTFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p21 lab=fn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p22 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p23 lab=efn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p24 lab=vss}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=RTFN w=0.5e-6 l=54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=p25 lab=efn}
C {devices/lab_pin.sym} 2000 30 0 1 {name=p26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=p27 lab=cp}
C {devices/lab_pin.sym} -20 300 0 0 {name=p28 lab=fp}
C {devices/lab_pin.sym} 20 330 0 1 {name=p29 lab=pair}
C {devices/lab_pin.sym} 20 300 0 1 {name=p30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=p31 lab=cn}
C {devices/lab_pin.sym} 380 300 0 0 {name=p32 lab=fn}
C {devices/lab_pin.sym} 420 330 0 1 {name=p33 lab=pair}
C {devices/lab_pin.sym} 420 300 0 1 {name=p34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QTPAIR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=p35 lab=pair}
C {devices/lab_pin.sym} 780 300 0 0 {name=p36 lab=vbn}
C {devices/lab_pin.sym} 820 330 0 1 {name=p37 lab=epair}
C {devices/lab_pin.sym} 820 300 0 1 {name=p38 lab=vss}
T {0.25 mA charges the converter node in about 50 ps} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=RTPAIR w=0.5e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=p39 lab=epair}
C {devices/lab_pin.sym} 1200 330 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MDP l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p41 lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p42 lab=cp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p43 lab=cp}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p44 lab=vdda}
T {wide so that Vsg stays near 1 V and Vbc of the pair below 0.3 V} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MDN l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=p45 lab=vdda}
C {devices/lab_pin.sym} 1980 300 0 0 {name=p46 lab=cn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=p47 lab=cn}
C {devices/lab_pin.sym} 2020 300 0 1 {name=p48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MCP l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=p49 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=p50 lab=cp}
C {devices/lab_pin.sym} 20 630 0 1 {name=p51 lab=dp}
C {devices/lab_pin.sym} 20 600 0 1 {name=p52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MCN l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=p53 lab=vdda}
C {devices/lab_pin.sym} 380 600 0 0 {name=p54 lab=cn}
C {devices/lab_pin.sym} 420 630 0 1 {name=p55 lab=dn}
C {devices/lab_pin.sym} 420 600 0 1 {name=p56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNDP l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=p57 lab=dp}
C {devices/lab_pin.sym} 780 600 0 0 {name=p58 lab=dp}
C {devices/lab_pin.sym} 820 630 0 1 {name=p59 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=p60 lab=vss}
T {the diode holds dp near 0.6 V, so the lv devices never see vdda} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNUP l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=p61 lab=up}
C {devices/lab_pin.sym} 1180 600 0 0 {name=p62 lab=dp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPUP l=0.13e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=p65 lab=vddl}
C {devices/lab_pin.sym} 1580 600 0 0 {name=p66 lab=up}
C {devices/lab_pin.sym} 1620 630 0 1 {name=p67 lab=up}
C {devices/lab_pin.sym} 1620 600 0 1 {name=p68 lab=vddl}
T {twice the nmos width for equal edges at x} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPX l=0.13e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=p69 lab=vddl}
C {devices/lab_pin.sym} 1980 600 0 0 {name=p70 lab=up}
C {devices/lab_pin.sym} 2020 630 0 1 {name=p71 lab=x}
C {devices/lab_pin.sym} 2020 600 0 1 {name=p72 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNDN l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=p73 lab=dn}
C {devices/lab_pin.sym} -20 900 0 0 {name=p74 lab=dn}
C {devices/lab_pin.sym} 20 930 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNX l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=p77 lab=x}
C {devices/lab_pin.sym} 380 900 0 0 {name=p78 lab=dn}
C {devices/lab_pin.sym} 420 930 0 1 {name=p79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPI1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=p81 lab=vddl}
C {devices/lab_pin.sym} 780 900 0 0 {name=p82 lab=x}
C {devices/lab_pin.sym} 820 930 0 1 {name=p83 lab=xb}
C {devices/lab_pin.sym} 820 900 0 1 {name=p84 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNI1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=p85 lab=xb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=p86 lab=x}
C {devices/lab_pin.sym} 1220 930 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=p88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPI2 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=p89 lab=vddl}
C {devices/lab_pin.sym} 1580 900 0 0 {name=p90 lab=xb}
C {devices/lab_pin.sym} 1620 930 0 1 {name=p91 lab=out}
C {devices/lab_pin.sym} 1620 900 0 1 {name=p92 lab=vddl}
T {drives the first flip-flop clock and wiring} 1540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNI2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=p93 lab=out}
C {devices/lab_pin.sym} 1980 900 0 0 {name=p94 lab=xb}
C {devices/lab_pin.sym} 2020 930 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=p96 lab=vss}
