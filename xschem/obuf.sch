v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p7 lab=fast}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1P0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 lab=an}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {unit devices in parallel, because the kit gives each instance its own 10% area spread whatever its Nx} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1P1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l104 lab=an}
C {devices/lab_pin.sym} 280 0 0 0 {name=l105 lab=inp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l106 lab=t1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l107 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1P2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l108 lab=an}
C {devices/lab_pin.sym} 580 0 0 0 {name=l109 lab=inp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l110 lab=t1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l111 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1P3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l112 lab=an}
C {devices/lab_pin.sym} 880 0 0 0 {name=l113 lab=inp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l114 lab=t1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l115 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1P4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l116 lab=an}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l117 lab=inp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l118 lab=t1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l119 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1P5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l120 lab=an}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l121 lab=inp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l122 lab=t1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q1P6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l124 lab=an}
C {devices/lab_pin.sym} -20 260 0 0 {name=l125 lab=inp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l126 lab=t1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l127 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q1P7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l128 lab=an}
C {devices/lab_pin.sym} 280 260 0 0 {name=l129 lab=inp}
C {devices/lab_pin.sym} 320 290 0 1 {name=l130 lab=t1}
C {devices/lab_pin.sym} 320 260 0 1 {name=l131 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q1N0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l132 lab=ap}
C {devices/lab_pin.sym} 580 260 0 0 {name=l133 lab=inn}
C {devices/lab_pin.sym} 620 290 0 1 {name=l134 lab=t1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l135 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q1N1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l136 lab=ap}
C {devices/lab_pin.sym} 880 260 0 0 {name=l137 lab=inn}
C {devices/lab_pin.sym} 920 290 0 1 {name=l138 lab=t1}
C {devices/lab_pin.sym} 920 260 0 1 {name=l139 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q1N2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l140 lab=ap}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l141 lab=inn}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l142 lab=t1}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l143 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=Q1N3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l144 lab=ap}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l145 lab=inn}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l146 lab=t1}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q1N4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l148 lab=ap}
C {devices/lab_pin.sym} -20 520 0 0 {name=l149 lab=inn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l150 lab=t1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l151 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 520 0 0 {name=Q1N5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 490 0 1 {name=l152 lab=ap}
C {devices/lab_pin.sym} 280 520 0 0 {name=l153 lab=inn}
C {devices/lab_pin.sym} 320 550 0 1 {name=l154 lab=t1}
C {devices/lab_pin.sym} 320 520 0 1 {name=l155 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 520 0 0 {name=Q1N6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 490 0 1 {name=l156 lab=ap}
C {devices/lab_pin.sym} 580 520 0 0 {name=l157 lab=inn}
C {devices/lab_pin.sym} 620 550 0 1 {name=l158 lab=t1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l159 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q1N7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l160 lab=ap}
C {devices/lab_pin.sym} 880 520 0 0 {name=l161 lab=inn}
C {devices/lab_pin.sym} 920 550 0 1 {name=l162 lab=t1}
C {devices/lab_pin.sym} 920 520 0 1 {name=l163 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 520 0 0 {name=R1P w=2e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l164 lab=vdda}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l165 lab=ap}
T {300 ohm, wide for matching} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 520 0 0 {name=R1N w=2e-6 l=84e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l166 lab=vdda}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l167 lab=an}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l168 lab=t1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l169 lab=vbn}
C {devices/lab_pin.sym} 20 810 0 1 {name=l170 lab=t1e}
C {devices/lab_pin.sym} 20 780 0 1 {name=l171 lab=vss}
T {two units, 1 mA} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 780 0 0 {name=RT1 w=2e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 750 0 1 {name=l172 lab=t1e}
C {devices/lab_pin.sym} 300 810 0 1 {name=l173 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=QFP0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l174 lab=vdda}
C {devices/lab_pin.sym} 580 780 0 0 {name=l175 lab=ap}
C {devices/lab_pin.sym} 620 810 0 1 {name=l176 lab=fp}
C {devices/lab_pin.sym} 620 780 0 1 {name=l177 lab=vss}
T {isolate the first stage from the large output pair} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 780 0 0 {name=QFP1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l178 lab=vdda}
C {devices/lab_pin.sym} 880 780 0 0 {name=l179 lab=ap}
C {devices/lab_pin.sym} 920 810 0 1 {name=l180 lab=fp}
C {devices/lab_pin.sym} 920 780 0 1 {name=l181 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=QFN0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l182 lab=vdda}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l183 lab=an}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l184 lab=fn}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l185 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=QFN1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l186 lab=vdda}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l187 lab=an}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l188 lab=fn}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l189 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QTFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l190 lab=fp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l191 lab=vbn}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l192 lab=tfpe}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l193 lab=vss}
T {one unit each} 40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 1040 0 0 {name=RTFP w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l194 lab=tfpe}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l195 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=QTFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l196 lab=fn}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l197 lab=vbn}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l198 lab=tfne}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l199 lab=vss}
C {sg13g2_pr/rsil.sym} 900 1040 0 0 {name=RTFN w=1e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l200 lab=tfne}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l201 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=Q2P0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l202 lab=outn}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l203 lab=fp}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l204 lab=t2}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l205 lab=vss}
T {three units a side, 1 mA each when switched} 1240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1040 0 0 {name=Q2P1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l206 lab=outn}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l207 lab=fp}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l208 lab=t2}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l209 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q2P2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l210 lab=outn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l211 lab=fp}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l212 lab=t2}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l213 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=Q2N0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l214 lab=outp}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l215 lab=fn}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l216 lab=t2}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l217 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=Q2N1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l218 lab=outp}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l219 lab=fn}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l220 lab=t2}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l221 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1300 0 0 {name=Q2N2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l222 lab=outp}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l223 lab=fn}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l224 lab=t2}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l225 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 1300 0 0 {name=R2P w=3e-6 l=48e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l226 lab=vdda}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l227 lab=outp}
T {115 ohm, tau near 23 ps with the 170 fF load} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 1300 0 0 {name=R2N w=3e-6 l=48e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l228 lab=vdda}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l229 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l230 lab=t2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l231 lab=vbn}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l232 lab=t2e}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l233 lab=vss}
T {six units, 3 mA} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 1560 0 0 {name=RT2 w=6e-6 l=27e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l234 lab=t2e}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l235 lab=vss}
