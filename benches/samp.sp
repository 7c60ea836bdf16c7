Rawpi sampler decision offset and clock-to-q

.param fin=3e9
.param tper={1/fin}
* the data period is longer than the clock period by beat, so the data edge
* walks later through the clock edge by one beat per cycle
.param beat=1p
.param first=-38p
.param settle=6
.param cycles=45
.param tclk=100p
.param tdat={tclk + first - settle*beat}
.param tstop={tclk + (settle + cycles + 1)*tper}
.csparam tstop={tstop}
.csparam tstep={tper/50}

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vddl vddl 0 {vddl}
vdut vdut 0 {vdd}
vdutl vdutl 0 {vddl}
iref vdda iref dc 100u
xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref
xrbias vbg vbn vdda 0 rbias
* estimate: vbn wire across the macro
cwvbn vbn 0 1p

* LINE STAGES
* Band 0 at the 1.9 V preset, as during the band search probe. The sine
* sources start at their mean, so every pair starts balanced and no
* self-heating offset decays through the sweep.
vctrl vctrl 0 1.9
vband band 0 0
vckp cksp 0 sin({vdd - 0.15} 0.3 {fin} {tclk})
vckn cksn 0 sin({vdd - 0.15} -0.3 {fin} {tclk})
rckp cksp ckinp 50
rckn cksn ckinn 50
xck ckinp ckinn ckp ckn vctrl band band band 0 vbn vdda 0 dstage
vdp dsp 0 sin({vdd - 0.15} 0.3 {1/(tper + beat)} {tdat})
vdn dsn 0 sin({vdd - 0.15} -0.3 {1/(tper + beat)} {tdat})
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

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p $&tstop 0 $&tstep
let ck = v(ckp) - v(ckn)
let data = v(dp) - v(dn)
let slave1 = v(xdut1.sp) - v(xdut1.sn)
let slave2 = v(xdut2.sp) - v(xdut2.sn)
let q1 = v(q1)
let q2 = v(q2)
let idut = i(vdut)
let idutl = i(vdutl)
wrdata samp.dat ck data slave1 slave2 q1 q2 idut idutl
rusage
.endc
.end
