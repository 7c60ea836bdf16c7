v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=in}
C {devices/opin.sym} -280 -400 0 0 {name=p1 lab=out}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=rst_n}
C {devices/iopin.sym} -40 -400 0 0 {name=p3 lab=vddl}
C {devices/iopin.sym} 80 -400 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=p5 lab=in}
C {devices/lab_pin.sym} -90 0 0 0 {name=p6 lab=q1b}
C {devices/lab_pin.sym} -90 20 0 0 {name=p7 lab=rst_n}
C {devices/lab_pin.sym} 90 -20 0 1 {name=p8 lab=q1}
C {devices/lab_pin.sym} 90 0 0 1 {name=p9 lab=q1b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=vddl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 310 -20 0 0 {name=p10 lab=q1}
C {devices/lab_pin.sym} 310 0 0 0 {name=p11 lab=q2b}
C {devices/lab_pin.sym} 310 20 0 0 {name=p12 lab=rst_n}
C {devices/lab_pin.sym} 490 -20 0 1 {name=p13 lab=q2}
C {devices/lab_pin.sym} 490 0 0 1 {name=p14 lab=q2b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x3 VDD=vddl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 710 -20 0 0 {name=p15 lab=q2}
C {devices/lab_pin.sym} 710 0 0 0 {name=p16 lab=q3b}
C {devices/lab_pin.sym} 710 20 0 0 {name=p17 lab=rst_n}
C {devices/lab_pin.sym} 890 -20 0 1 {name=p18 lab=out}
C {devices/lab_pin.sym} 890 0 0 1 {name=p19 lab=q3b}
