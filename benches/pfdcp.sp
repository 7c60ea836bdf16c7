Rawpi PFD and charge pump, start-up sign and pump currents

.param fin=3e9
.param tper={1/fin}
* feedback edge minus reference edge: case A leads by 30 ps, case B lags
.param skew=-30p
.param tedge=30p
.param tref={200p}
* en is released at eight phases, each tper/8 later in the clock period than
* the one before
.param ton={4.25*tper}
.param tcycle={5.75*tper + tper/8}
.param tfirst=1n
.param tstop={tfirst + 7*tcycle + ton + 0.3n}

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vpfd vpfd 0 {vdd}
vcp vcp 0 {vdd}
iref vdda iref dc 100u
xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref
xrbias vbg vbn vdda 0 rbias
* estimate: vbn and v1p9 wires across the macro
cwvbn vbn 0 1p
cwv1p9 v1p9 0 50f

* CLOCKS
* Line-level sources with 30 ps edges through 50 ohm. A dstage driver in
* front of each input would give line edges but doubles the run time.
vrp rsp 0 pulse({vdd-0.3} {vdd} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
vrn rsn 0 pulse({vdd} {vdd-0.3} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
vfp fsp 0 pulse({vdd-0.3} {vdd} {tref+skew} {tedge} {tedge} {tper/2-tedge} {tper})
vfn fsn 0 pulse({vdd} {vdd-0.3} {tref+skew} {tedge} {tedge} {tper/2-tedge} {tper})
rrp rsp refp 50
rrn rsn refn 50
rfp fsp fbp 50
rfn fsn fbn 50

* CONTROLS
* en (PFD and pump together) and preset come from the level shifters as
* vdda-level edges, here 100 ps ramps behind 500 ohm. Preset is held while
* en is low, so each release starts near 1.9 V.
ven enx 0 pulse(0 {vdd} {tfirst} 100p 100p {ton} {tcycle})
venb enbx 0 pulse({vdd} 0 {tfirst} 100p 100p {ton} {tcycle})
vpre prex 0 pulse({vdd} 0 {tfirst-0.1n} 100p 100p {ton+0.2n} {tcycle})
vpreb prebx 0 pulse(0 {vdd} {tfirst-0.1n} 100p 100p {ton+0.2n} {tcycle})
ren enx en 500
renb enbx enb 500
rpre prex preset 500
rpreb prebx presetb 500

* BENCH MODEL: vctrl restore
* The real sequence presets vctrl for microseconds. Here the gap between
* releases is 1.5 periods, so a bench switch pulls vctrl back to 1.9 V
* beside the pump's own preset switch.
.model bench_restore sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
vrestore vrestore 0 1.9
srestore vrestore vctrl preset 0 bench_restore

* DEVICE UNDER TEST
xpfd refp refn fbp fbn upp upn dnp dnn en vbn vpfd 0 pfd
xcp upp upn dnp dnn vctrl preset presetb en enb v1p9 vbn vcp 0 cp

* LOADS (estimates)
* Each line node also carries the tap-select input, a sampler and the next
* stage. An efb stands for the tap-select input, a capacitor for the rest.
xlref refp refn lrefp lrefn vbn vdda 0 efb
xlfb fbp fbn lfbp lfbn vbn vdda 0 efb
cwrp refp 0 25f
cwrn refn 0 25f
cwfp fbp 0 25f
cwfn fbn 0 25f
* estimate: PFD to pump wiring
cwup upp 0 5f
cwun upn 0 5f
cwdp dnp 0 5f
cwdn dnn 0 5f
* estimate: the line's varactors on vctrl, 0.4 to 0.8 pF, taken from the line bench later
cline vctrl 0 0.6p

* PUMP CURRENT SWEEP
* One more pump with static inputs at the PFD output levels. su and sd at 1
* turn UP and DN on.
vswp vswp 0 1.5
eswp vsweep 0 vswp 0 1
vsu su 0 0
vsd sd 0 0
vhigh lhigh 0 {vdd-0.15}
vone one 0 {vdd}
vzero zero 0 0
bsup sup 0 v = v(lhigh) - 0.3 + 0.3*v(su)
bsun sun 0 v = v(lhigh) - 0.3*v(su)
bsdp sdp 0 v = v(lhigh) - 0.3 + 0.3*v(sd)
bsdn sdn 0 v = v(lhigh) - 0.3*v(sd)
xcpsweep sup sun sdp sdn vsweep zero one one zero v1p9 vbn vdda 0 cp

.option method=trap
.tran 1p {tstop} 0 {tper/60}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CURRENTS
* currents into vctrl with UP on, DN on and both off
alter vsu dc=1
dc vswp 1.1 2.0 0.05
alter vsu dc=0
alter vsd dc=1
dc vswp 1.1 2.0 0.05
alter vsd dc=0
dc vswp 1.1 2.0 0.05
setplot new
let time = dc1.v(vswp)
let iup = dc1.i(eswp)
let idn = dc2.i(eswp)
let ioff = dc3.i(eswp)
setscale time
wrdata pfdcp_dc.dat iup idn ioff

* CASE A: FEEDBACK LEADS
save v(upp) v(upn) v(dnp) v(dnn) v(en) v(vctrl) i(vpfd) i(vcp)
run
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)
let ven = v(en)
let vc = v(vctrl)
let ipfd = i(vpfd)
let icp = i(vcp)
wrdata pfdcp_a.dat up dn ven vc ipfd icp

* CASE B: FEEDBACK LAGS
alterparam skew=30p
reset
save v(upp) v(upn) v(dnp) v(dnn) v(en) v(vctrl) i(vpfd) i(vcp)
run
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)
let ven = v(en)
let vc = v(vctrl)
let ipfd = i(vpfd)
let icp = i(vcp)
wrdata pfdcp_b.dat up dn ven vc ipfd icp
rusage
.endc

.end
