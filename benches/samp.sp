Rawpi sampler decision offset and clock-to-q

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vddl vddl 0 {vddl}
vdut vdut 0 {vdd}
vdutl vdutl 0 {vddl}
* BENCH MODEL: 100 uA reference, 101 V through 1 Mohm. An ideal current source
* into vref's diode stops the operating point.
virefsrc irefsrc 0 101
riref irefsrc iref 1meg
xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref
xrbias vbg vbn vdda 0 rbias
* estimate: vbn wire across the macro
cwvbn vbn 0 1p

* LINE STAGES
* Band 0 at the 1.9 V preset, as during the band search probe. Clock and data
* are sines that start at their mean together, so every pair starts balanced
* and no self-heating offset decays through the sweep. The data phase then
* moves smoothly to lead, and from there the data walks later through the
* clock edge by beat each period.
vctrl vctrl 0 1.9
vband band 0 0
bckp cksp 0 v = {vdd - 0.15} + 0.3 * sin(2 * pi * {fin} * time)
bckn cksn 0 v = {vdd - 0.15} - 0.3 * sin(2 * pi * {fin} * time)
rckp cksp ckinp 50
rckn cksn ckinn 50
xck ckinp ckinn ckp ckn vctrl band band band 0 vbn vdda 0 dstage
bdp dsp 0 v = {vdd - 0.15} + 0.3 * sin(2 * pi * {fin} * (time - {lead} * tanh(time / {ramp}) * tanh(time / {ramp}) - {beat * fin} * time))
bdn dsn 0 v = {vdd - 0.15} - 0.3 * sin(2 * pi * {fin} * (time - {lead} * tanh(time / {ramp}) * tanh(time / {ramp}) - {beat * fin} * time))
rdp dsp dinp 50
rdn dsn dinn 50
xdat dinp dinn dp dn vctrl band band band 0 vbn vdda 0 dstage

* SAMPLERS
* xdut2 takes the data inverted, so it decides on a falling data edge
xdut1 dp dn ckp ckn q1 vbn vdut vdutl 0 samp
xdut2 dn dp ckp ckn q2 vbn vdda vddl 0 samp
* CK drives five sampler clocks in the line
xclk3 vdda dhold ckp ckn q3 vbn vdda vddl 0 samp
xclk4 vdda dhold ckp ckn q4 vbn vdda vddl 0 samp
xclk5 vdda dhold ckp ckn q5 vbn vdda vddl 0 samp
vhold dhold 0 {vdd - 0.3}
* synchroniser inputs
cq1 q1 0 2f
cq2 q2 0 2f

* LINE NODE LOADS
* the data node carries a PFD-like input pair beside the samplers
xefb dp dn efbp efbn vbn vdda 0 efb
* estimate: 100 um line node, 300 um clock run past five samplers
cwdp dp 0 10f
cwdn dn 0 10f
cwckp ckp 0 30f
cwckn ckn 0 30f
