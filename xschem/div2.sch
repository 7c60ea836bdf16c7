v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -280 -400 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -160 -400 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -40 -400 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 80 -400 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 200 -400 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 320 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=ckp}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {one Vbe shift keeps the clock pair out of saturation} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QTFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p11 lab=ckp}
C {devices/lab_pin.sym} 380 0 0 0 {name=p12 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=p13 lab=efp}
C {devices/lab_pin.sym} 420 0 0 1 {name=p14 lab=vss}
T {half unit is enough for four bases} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RTFP w=0.5e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p15 lab=efp}
C {devices/lab_pin.sym} 800 30 0 1 {name=p16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p17 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p18 lab=inn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p19 lab=ckn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QTFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p21 lab=ckn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p22 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p23 lab=efn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p24 lab=vss}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=RTFN w=0.5e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=p25 lab=efn}
C {devices/lab_pin.sym} 2000 30 0 1 {name=p26 lab=vss}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RMP w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=p27 lab=vdda}
C {devices/lab_pin.sym} 0 330 0 1 {name=p28 lab=mp}
T {600 ohm gives 300 mV at the unit tail} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=RMN w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=p29 lab=vdda}
C {devices/lab_pin.sym} 400 330 0 1 {name=p30 lab=mn}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QMT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=p31 lab=mn}
C {devices/lab_pin.sym} 780 300 0 0 {name=p32 lab=outn}
C {devices/lab_pin.sym} 820 330 0 1 {name=p33 lab=mtrack}
C {devices/lab_pin.sym} 820 300 0 1 {name=p34 lab=vss}
T {fed from the slave's inverted output to toggle} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QMT2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p35 lab=mp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p36 lab=outp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p37 lab=mtrack}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QMH1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p39 lab=mn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p40 lab=mp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p41 lab=mhold}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p42 lab=vss}
T {Nx=1 keeps the output nodes light} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QMH2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=p43 lab=mp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=p44 lab=mn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=p45 lab=mhold}
C {devices/lab_pin.sym} 2020 300 0 1 {name=p46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=p47 lab=mtrack}
C {devices/lab_pin.sym} -20 600 0 0 {name=p48 lab=ckn}
C {devices/lab_pin.sym} 20 630 0 1 {name=p49 lab=mtail}
C {devices/lab_pin.sym} 20 600 0 1 {name=p50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=p51 lab=mhold}
C {devices/lab_pin.sym} 380 600 0 0 {name=p52 lab=ckp}
C {devices/lab_pin.sym} 420 630 0 1 {name=p53 lab=mtail}
C {devices/lab_pin.sym} 420 600 0 1 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=p55 lab=mtail}
C {devices/lab_pin.sym} 780 600 0 0 {name=p56 lab=vbn}
C {devices/lab_pin.sym} 820 630 0 1 {name=p57 lab=em}
C {devices/lab_pin.sym} 820 600 0 1 {name=p58 lab=vss}
T {unit tail, 0.5 mA} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 600 0 0 {name=RTM w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=p59 lab=em}
C {devices/lab_pin.sym} 1200 630 0 1 {name=p60 lab=vss}
C {sg13g2_pr/rsil.sym} 1600 600 0 0 {name=RSP w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=p61 lab=vdda}
C {devices/lab_pin.sym} 1600 630 0 1 {name=p62 lab=outp}
C {sg13g2_pr/rsil.sym} 2000 600 0 0 {name=RSN w=1e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=p63 lab=vdda}
C {devices/lab_pin.sym} 2000 630 0 1 {name=p64 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QST1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=p65 lab=outn}
C {devices/lab_pin.sym} -20 900 0 0 {name=p66 lab=mp}
C {devices/lab_pin.sym} 20 930 0 1 {name=p67 lab=strack}
C {devices/lab_pin.sym} 20 900 0 1 {name=p68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=QST2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=p69 lab=outp}
C {devices/lab_pin.sym} 380 900 0 0 {name=p70 lab=mn}
C {devices/lab_pin.sym} 420 930 0 1 {name=p71 lab=strack}
C {devices/lab_pin.sym} 420 900 0 1 {name=p72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QSH1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=p73 lab=outn}
C {devices/lab_pin.sym} 780 900 0 0 {name=p74 lab=outp}
C {devices/lab_pin.sym} 820 930 0 1 {name=p75 lab=shold}
C {devices/lab_pin.sym} 820 900 0 1 {name=p76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QSH2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=p77 lab=outp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=p78 lab=outn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=p79 lab=shold}
C {devices/lab_pin.sym} 1220 900 0 1 {name=p80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 870 0 1 {name=p81 lab=strack}
C {devices/lab_pin.sym} 1580 900 0 0 {name=p82 lab=ckp}
C {devices/lab_pin.sym} 1620 930 0 1 {name=p83 lab=stail}
C {devices/lab_pin.sym} 1620 900 0 1 {name=p84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 870 0 1 {name=p85 lab=shold}
C {devices/lab_pin.sym} 1980 900 0 0 {name=p86 lab=ckn}
C {devices/lab_pin.sym} 2020 930 0 1 {name=p87 lab=stail}
C {devices/lab_pin.sym} 2020 900 0 1 {name=p88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p89 lab=stail}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p90 lab=vbn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p91 lab=es}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p92 lab=vss}
C {sg13g2_pr/rsil.sym} 400 1200 0 0 {name=RTS w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=p93 lab=es}
C {devices/lab_pin.sym} 400 1230 0 1 {name=p94 lab=vss}
