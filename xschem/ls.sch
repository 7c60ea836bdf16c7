v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=in}
C {devices/opin.sym} -280 -400 0 0 {name=p1 lab=out}
C {devices/opin.sym} -160 -400 0 0 {name=p2 lab=outb}
C {devices/iopin.sym} -40 -400 0 0 {name=p3 lab=vddl}
C {devices/iopin.sym} 80 -400 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 200 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p6 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=p8 lab=inb}
C {devices/lab_pin.sym} 20 0 0 1 {name=p9 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p10 lab=inb}
C {devices/lab_pin.sym} 380 0 0 0 {name=p11 lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=p12 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=p13 lab=vss}
T {drives the wide pull-down, so inb must be quick} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNA l=0.45e-6 w=20e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p14 lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=p15 lab=in}
C {devices/lab_pin.sym} 820 30 0 1 {name=p16 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=p17 lab=vss}
T {wide because 1.14 V of gate drive must beat the cross-coupled pmos} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNB l=0.45e-6 w=20e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p18 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p19 lab=inb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p20 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p21 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPA l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p22 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p23 lab=b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p24 lab=a}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p25 lab=vdda}
T {wider is faster to rise but slower to overpower} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPB l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p26 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=p27 lab=a}
C {devices/lab_pin.sym} 20 330 0 1 {name=p28 lab=b}
C {devices/lab_pin.sym} 20 300 0 1 {name=p29 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPO l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p30 lab=vdda}
C {devices/lab_pin.sym} 380 300 0 0 {name=p31 lab=a}
C {devices/lab_pin.sym} 420 330 0 1 {name=p32 lab=out}
C {devices/lab_pin.sym} 420 300 0 1 {name=p33 lab=vdda}
T {sized for 50 fF, a band bit's fan-out} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNO l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=p34 lab=out}
C {devices/lab_pin.sym} 780 300 0 0 {name=p35 lab=a}
C {devices/lab_pin.sym} 820 330 0 1 {name=p36 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPOB l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p38 lab=vdda}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p39 lab=b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p40 lab=outb}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p41 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNOB l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p42 lab=outb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p43 lab=b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p44 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p45 lab=vss}
