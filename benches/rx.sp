Rawpi clock receiver into C0, CK and the first divider

.param fin=3e9
.param amp=0.3
.param tedge=40p
.param vcm=1.2
.param tin={1/fin}
.param tstop={3n + 12*tin}

* SUPPLIES
Vdda vdda 0 {vdd}
Vload vload 0 {vdd}
Vbias vbias 0 {vdd}

* BIAS
* The chip's 100 uA reference feeds vref, and rbias makes vbn from vbg.
Iref vbias iref 100u
Xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vbias 0 vref
Xrbias vbg vbn vbias 0 rbias
* estimated vbn wiring
Cvbn vbn 0 1p

* INPUT
* amp is the single-ended swing at the pads. Each side is driven from 50 ohm,
* so the open-circuit source swings twice that. Vhold starts every source at its
* mean and the first edge comes a quarter period later, so the coupling
* capacitors see no net charge from the start and no offset decays through the run.
Vclkp srcp_a 0 PULSE({vcm-amp} {vcm+amp} {tin/4-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin}) AC 1
Vclkn srcn_a 0 PULSE({vcm+amp} {vcm-amp} {tin/4-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin})
Vholdp srcp srcp_a PWL(0 {amp} 1f 0)
Vholdn srcn srcn_a PWL(0 {-amp} 1f 0)
* The source resistors are noiseless, so the noise run gives what rx adds.
Rsrcp srcp inp 50 noisy=0
Rsrcn srcn inn 50 noisy=0
* estimated pad and ESD capacitance
Cpadp inp 0 80f
Cpadn inn 0 80f

Xrx inp inn outp outn auxp auxn vbn vdda 0 rx

* LOADS
* C0 and CK at mid window in band 0, and the first divider.
Vctrl vctrl 0 1.55
Xc0 outp outn c0p c0n vctrl 0 0 0 0 vbn vload 0 dstage
Xck outp outn ckp ckn vctrl 0 0 0 0 vbn vload 0 dstage
Xdiv auxp auxn d1p d1n vbn vload 0 div2
* estimated next-stage loads on C0, CK and the divider
Cc0p c0p 0 40f
Cc0n c0n 0 40f
Cckp ckp 0 60f
Cckn ckn 0 60f
Cd1p d1p 0 20f
Cd1n d1n 0 20f

* WIRE LOADS (estimates)
Cwp outp 0 20f
Cwn outn 0 20f
Cwap auxp 0 30f
Cwan auxn 0 30f

* The cold operating point of vref and rbias does not converge without a
* shunt, because the HBT self-heating nodes run away in the first iterations.
* 100 Mohm on every node (10 nA per volt) is far below any current here.
.option method=trap rshunt=1e8
.tran {tin/100} {tstop} 0 {tin/100}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vaux = v(auxp) - v(auxn)
let idda = i(vdda)
wrdata rx.dat vin vout vaux v(outp) v(outn) v(auxp) v(auxn) idda

* NOISE
* At the operating point the coupled inputs sit balanced, which is the
* crossing, so this is the output noise that turns into edge jitter.
noise v(outp,outn) Vclkp dec 20 100k 1.5g
setplot noise2
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"
rusage
.endc

.end
