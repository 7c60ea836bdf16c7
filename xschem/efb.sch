v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {follower, collector at vdda} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=e1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {unit tail} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 330 0 0 {name=R1 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 lab=e1}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=e2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rsil.sym} 320 330 0 0 {name=R2 w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l19 lab=e2}
C {devices/lab_pin.sym} 320 360 0 1 {name=l20 lab=vss}
