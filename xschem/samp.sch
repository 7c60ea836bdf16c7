v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=dp}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=dn}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=ckp}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=ckn}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -160 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vddl}
C {devices/iopin.sym} -400 -80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 lab=ckp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 lab=ckpl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {clock shift ahead of the lower pairs} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l104 lab=vdda}
C {devices/lab_pin.sym} 280 0 0 0 {name=l105 lab=ckn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l106 lab=ckln}
C {devices/lab_pin.sym} 320 0 0 1 {name=l107 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QFPT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l108 lab=ckpl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l110 lab=fpe}
C {devices/lab_pin.sym} 620 0 0 1 {name=l111 lab=vss}
T {0.27 mA tail keeps the followers quick into the switch bases} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QFNT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l112 lab=ckln}
C {devices/lab_pin.sym} 880 0 0 0 {name=l113 lab=vbn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l114 lab=fne}
C {devices/lab_pin.sym} 920 0 0 1 {name=l115 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=RFP w=1e-6 l=64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l116 lab=fpe}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l117 lab=vss}
T {sets 0.27 mA with the smaller Vbe} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=RFN w=1e-6 l=64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l118 lab=fne}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l119 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l120 lab=mn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l121 lab=dp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l122 lab=md}
C {devices/lab_pin.sym} 20 260 0 1 {name=l123 lab=vss}
T {line node drives the bases directly, counted in the line load} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l124 lab=mp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l125 lab=dn}
C {devices/lab_pin.sym} 320 290 0 1 {name=l126 lab=md}
C {devices/lab_pin.sym} 320 260 0 1 {name=l127 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l128 lab=mn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l129 lab=mp}
C {devices/lab_pin.sym} 620 290 0 1 {name=l130 lab=ml}
C {devices/lab_pin.sym} 620 260 0 1 {name=l131 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l132 lab=mp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l133 lab=mn}
C {devices/lab_pin.sym} 920 290 0 1 {name=l134 lab=ml}
C {devices/lab_pin.sym} 920 260 0 1 {name=l135 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l136 lab=md}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l137 lab=ckln}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l138 lab=mt}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l139 lab=vss}
T {Two units with the 0.28 mA tail hold the track side on until CK's crossing, which puts the decision near C0's edge} 1240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l140 lab=ml}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l141 lab=ckpl}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l142 lab=mt}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l143 lab=vss}
T {ck rising hands the master to its latch pair} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QMT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l144 lab=mt}
C {devices/lab_pin.sym} -20 520 0 0 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l146 lab=mte}
C {devices/lab_pin.sym} 20 520 0 1 {name=l147 lab=vss}
T {0.28 mA tail} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 520 0 0 {name=RMT w=1.2e-6 l=73e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l148 lab=mte}
C {devices/lab_pin.sym} 300 550 0 1 {name=l149 lab=vss}
T {scaled rsil, 0.28 mA} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 520 0 0 {name=RMP w=0.5e-6 l=82e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 490 0 1 {name=l150 lab=vdda}
C {devices/lab_pin.sym} 600 550 0 1 {name=l151 lab=mp}
T {1.15 kohm, 320 mV at 0.28 mA} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 520 0 0 {name=RMN w=0.5e-6 l=82e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 1 {name=l152 lab=vdda}
C {devices/lab_pin.sym} 900 550 0 1 {name=l153 lab=mn}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l154 lab=sn}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l155 lab=mp}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l156 lab=sd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l157 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l158 lab=sp}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l159 lab=mn}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l160 lab=sd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l161 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l162 lab=sn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l163 lab=sp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l164 lab=sl}
C {devices/lab_pin.sym} 20 780 0 1 {name=l165 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l166 lab=sp}
C {devices/lab_pin.sym} 280 780 0 0 {name=l167 lab=sn}
C {devices/lab_pin.sym} 320 810 0 1 {name=l168 lab=sl}
C {devices/lab_pin.sym} 320 780 0 1 {name=l169 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 750 0 1 {name=l170 lab=sd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l171 lab=ckpl}
C {devices/lab_pin.sym} 620 810 0 1 {name=l172 lab=st}
C {devices/lab_pin.sym} 620 780 0 1 {name=l173 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 780 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l174 lab=sl}
C {devices/lab_pin.sym} 880 780 0 0 {name=l175 lab=ckln}
C {devices/lab_pin.sym} 920 810 0 1 {name=l176 lab=st}
C {devices/lab_pin.sym} 920 780 0 1 {name=l177 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l178 lab=st}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l179 lab=vbn}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l180 lab=ste}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l181 lab=vss}
C {sg13g2_pr/rsil.sym} 1500 780 0 0 {name=RST w=0.5e-6 l=72e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l182 lab=ste}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l183 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1040 0 0 {name=RSP w=0.5e-6 l=136e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l184 lab=vdda}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l185 lab=sp}
C {sg13g2_pr/rsil.sym} 300 1040 0 0 {name=RSN w=0.5e-6 l=136e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l186 lab=vdda}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l187 lab=sn}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=QOP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l188 lab=vdda}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l189 lab=sp}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l190 lab=op}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l191 lab=vss}
T {keeps the converter pair out of saturation} 640 960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1040 0 0 {name=QON model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l192 lab=vdda}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l193 lab=sn}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l194 lab=on}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l195 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=QOPT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l196 lab=op}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l197 lab=vbn}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l198 lab=ope}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l199 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1040 0 0 {name=QONT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l200 lab=on}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l201 lab=vbn}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l202 lab=one}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l203 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=ROP w=0.5e-6 l=227e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l204 lab=ope}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l205 lab=vss}
C {sg13g2_pr/rsil.sym} 300 1300 0 0 {name=RON w=0.5e-6 l=227e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l206 lab=one}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l207 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l208 lab=ca}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l209 lab=op}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l210 lab=ea}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l211 lab=vss}
T {50 uA split between the mirrors} 640 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1300 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l212 lab=cb}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l213 lab=on}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l214 lab=eb}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l215 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=REA w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l216 lab=ea}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l217 lab=ct}
T {5.3 kohm degeneration keeps both mirrors on, so no node drops into subthreshold} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=REB w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l218 lab=eb}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l219 lab=ct}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QCT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l220 lab=ct}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l221 lab=vbn}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l222 lab=cte}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l223 lab=vss}
C {sg13g2_pr/rsil.sym} 300 1560 0 0 {name=RCT w=0.5e-6 l=227e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l224 lab=cte}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=MPA l=0.4e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l226 lab=ca}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l227 lab=ca}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l228 lab=vdda}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l229 lab=vdda}
T {diode, collector near 1.4 V, no saturation} 640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1560 0 0 {name=MPB l=0.4e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l230 lab=cb}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l231 lab=cb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l232 lab=vdda}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l233 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MPA2 l=0.4e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l234 lab=na}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l235 lab=ca}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l236 lab=vdda}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l237 lab=vdda}
T {turns the current down to vss} 1240 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1560 0 0 {name=MPB2 l=0.4e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l238 lab=nb}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l239 lab=cb}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l240 lab=vdda}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l241 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNA l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l242 lab=na}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l243 lab=na}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l245 lab=vss}
T {gate below 0.8 V, thin oxide is safe} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNB l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l246 lab=nb}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l247 lab=nb}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l248 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MNA2 l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l250 lab=pl}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l251 lab=na}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l252 lab=vss}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l253 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MNB2 l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l254 lab=x}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l255 lab=nb}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l257 lab=vss}
T {x compares the two currents} 940 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MPL l=0.5e-6 w=0.7e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l258 lab=pl}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l259 lab=pl}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l260 lab=vddl}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l261 lab=vddl}
T {small gate keeps pl quick} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=MPL2 l=0.5e-6 w=0.7e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l262 lab=x}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l263 lab=pl}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l264 lab=vddl}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l265 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MI1N l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l266 lab=xb}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l267 lab=x}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l269 lab=vss}
T {squares the slow edge of x} 40 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=MI1P l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l270 lab=xb}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l271 lab=x}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l272 lab=vddl}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l273 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=MI2N l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l274 lab=q}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l275 lab=xb}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l276 lab=vss}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l277 lab=vss}
T {q high when dp was above dn at the ck rise} 640 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MI2P l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l278 lab=q}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l279 lab=xb}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l280 lab=vddl}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l281 lab=vddl}
