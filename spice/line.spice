* Rawpi delay line: C0, S1 to S4, the dummy stage, CK, samplers and tap select

.subckt line inp inn vctrl band0 band1 band2 fast sela0 sela1 selb0 selb1 ap an bp bn
+ refp refn fbp fbn q1 q2 q3 q4 vbn vdda vddl vss

* STAGES
* C0 squares the receiver output so that S1 sees the same edge as every later stage
xc0 inp inn refp refn vctrl band0 band1 band2 fast vbn vdda vss dstage
xs1 refp refn t1p t1n vctrl band0 band1 band2 fast vbn vdda vss dstage
xs2 t1p t1n t2p t2n vctrl band0 band1 band2 fast vbn vdda vss dstage
xs3 t2p t2n t3p t3n vctrl band0 band1 band2 fast vbn vdda vss dstage
* S4 is wired inverted onto the feedback port, so t4p is fbn and t4n is fbp
xs4 t3p t3n fbn fbp vctrl band0 band1 band2 fast vbn vdda vss dstage
* dummy stage gives S4 the next-stage load that S1 to S3 see
xs5 fbn fbp dummyp dummyn vctrl band0 band1 band2 fast vbn vdda vss dstage

* SAMPLER CLOCK
* CK copies C0 from the same receiver output, so the samplers clock on C0's edge
xck inp inn ckp ckn vctrl band0 band1 band2 fast vbn vdda vss dstage

* SAMPLERS
xq1 t1p t1n ckp ckn q1 vbn vdda vddl vss samp
xq2 t2p t2n ckp ckn q2 vbn vdda vddl vss samp
xq3 t3p t3n ckp ckn q3 vbn vdda vddl vss samp
xq4 fbn fbp ckp ckn q4 vbn vdda vddl vss samp
* dummy sampler on C0, clocked like the others so that its input load matches
xq0 refp refn ckp ckn qdummy vbn vdda vddl vss samp

* TAP SELECT
xtap t1p t1n t2p t2n t3p t3n fbn fbp sela0 sela1 selb0 selb1 ap an bp bn vbn vdda vss tapsel
* C0 stands in for a tap-select input
xe0 refp refn e0p e0n vbn vdda vss efb

* PFD STAND-INS
* S1 to S3 carry an input pair like the PFD's, which sits on C0 and S4 outside this level
xe1 t1p t1n e1p e1n vbn vdda vss efb
xe2 t2p t2n e2p e2n vbn vdda vss efb
xe3 t3p t3n e3p e3n vbn vdda vss efb

* WIRE ESTIMATES
* estimate: 100 um from each line node to its next stage, sampler, tap select and PFD input
cw0p refp vss 10f
cw0n refn vss 10f
cw1p t1p vss 10f
cw1n t1n vss 10f
cw2p t2p vss 10f
cw2n t2n vss 10f
cw3p t3p vss 10f
cw3n t3n vss 10f
cw4p fbn vss 10f
cw4n fbp vss 10f
* estimate: 300 um sampler clock run from CK past five samplers
cwckp ckp vss 30f
cwckn ckn vss 30f
* estimate: vctrl run along the seven stages
cwvc vctrl vss 20f
.ends line
