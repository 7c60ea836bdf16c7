* Rawpi delay-locked loop: receiver, line, PFD, pump, monitor and bias

.subckt loop inp inn iref en enb preset presetb band0 band1 band2 sela0 sela1 selb0 selb1
+ ap an bp bn auxp auxn q1 q2 q3 q4 hi lo vctrl vbn vdda vddl vss

* BIAS
xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda vss vref
xrbias vbg vbn vdda vss rbias
* estimated wire: vbn runs the length of the macro
cvbn vbn vss 1p

* RECEIVER AND LINE
xrx inp inn rxp rxn auxp auxn vbn vdda vss rx
xline rxp rxn vctrl band0 band1 band2 preset sela0 sela1 selb0 selb1 ap an bp bn
+ refp refn fbp fbn q1 q2 q3 q4 vbn vdda vddl vss line

* LOOP
xpfd refp refn fbp fbn upp upn dnp dnn en vbn vdda vss pfd
xcp upp upn dnp dnn vctrl preset presetb en enb v1p9 vbn vdda vss cp
xvmon vctrl v2p0 v1p1 hi lo vbn vdda vddl vss vmon
* estimated wire: vctrl from the pump to the eight stage nodes
cvctrl vctrl vss 50f
.ends loop
