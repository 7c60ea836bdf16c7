Rawpi logic clock divider chain (div2, div2, c2c, div8)

.param fin=3e9
.param swing=0.3
.param tin={1/fin}
.param trst=3n
.param tstop={trst + 100/fin}

* SUPPLIES
Vdda1 vdda1 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vddac vddac 0 {vdd}
Vddl vddl 0 {vddl}

* BENCH MODEL: replica bias stand-in
* rbias with vref does not reach an operating point beside this chain at the
* fast corner, so its function is modelled here. The current is 0.3 V over a
* 600 ohm rsil load, forced into a unit tail wired as a diode, so vbn follows
* rsil and Vbe as rbias would.
Vdrop rload 0 0.3
XRload rload 0 0 rsil w=1e-6 l=84e-6 m=1 b=0
Fref vref 0 Vdrop 1
XQref vref vref eref 0 npn13G2 Nx=1
XRref eref 0 0 rsil w=1e-6 l=27e-6 m=1 b=0
Rvbn vref vbn 100
Cvbn vbn 0 1p

* INPUT
* Fundamental plus a sixth of the third harmonic, scaled to the full swing,
* stands in for the receiver's rounded CML edges. The wave starts at its peak
* because, started at the crossing, the 2 GHz run stopped on a time step too
* small in a VBIC transistor.
.param amp={swing/sqrt(3)}
Vsrcp srcp harmp SIN({vdd-swing/2} {amp} {fin} 0 0 90)
Vharmp harmp 0 SIN(0 {amp/6} {3*fin} 0 0 270)
Vsrcn srcn harmn SIN({vdd-swing/2} {-amp} {fin} 0 0 90)
Vharmn harmn 0 SIN(0 {-amp/6} {3*fin} 0 0 270)
Rsrcp srcp inp 50
Rsrcn srcn inn 50

Vrst rst_n 0 PWL(0 0 {trst} 0 {trst+100p} {vddl})

* CHAIN
Xd1 inp inn d1p d1n vbn vdda1 0 div2
Xd2 d1p d1n d2p d2n vbn vdda2 0 div2
Xc2c d2p d2n ck vbn vddac vddl 0 c2c
Xd8 ck clk_logic rst_n vddl 0 div8

* WIRE LOADS (estimates)
Cw1p d1p 0 5f
Cw1n d1n 0 5f
Cw2p d2p 0 5f
Cw2n d2n 0 5f
Cwck ck 0 5f
Cwlog clk_logic 0 20f

.option method=trap
.tran {tin/50} {tstop} 0 {tin/50}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(inp) - v(inn)
let v1 = v(d1p) - v(d1n)
let v2 = v(d2p) - v(d2n)
let ia1 = i(vdda1)
let ia2 = i(vdda2)
let iac = i(vddac)
let il = i(vddl)
wrdata div.dat vin v1 v2 v(ck) v(clk_logic) ia1 ia2 iac il v(vbn)
rusage
.endc

.end
