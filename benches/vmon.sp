Rawpi vctrl monitor trip points

* SUPPLIES AND BIAS
* The window levels come from bench sources at their nominal values, so the
* trip points show the comparators alone. vref has its own bench.
vdd vdda 0 {vdd}
vddl vddl 0 {vddl}
vdut vdut 0 {vdd}
vdutl vdutl 0 {vddl}
vbg vbgs 0 1.2
rbg vbgs vbg 1k
xrbias vbg vbn vdda 0 rbias
v2p0 v2p0s 0 2.0
r2p0 v2p0s v2p0 1k
v1p1 v1p1s 0 1.1
r1p1 v1p1s v1p1 1k
* estimate: vbn wire across the macro
cwvbn vbn 0 1p

* VCTRL
* The pump and its loop capacitor hold vctrl. A source stands for them,
* through the pump's output resistance of a few kohm.
vsweep vset 0 1.0
rsweep vset vctrl 5k

* DEVICE UNDER TEST
xdut vctrl v2p0 v1p1 hi lo vbn vdut vdutl 0 vmon

* LOADS
* Each flag reaches a synchroniser flip-flop in the logic.
chi hi 0 5f
clo lo 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 1.0 2.2 1m
dc vsweep 2.2 1.0 -1m

* The falling sweep is written against 3.2 V minus vctrl, because the
* waveform reader wants a rising first column.
setplot new
let time = dc1.v(vctrl)
let hi = dc1.v(hi)
let lo = dc1.v(lo)
let isupply = dc1.i(vdut)
let isupplyl = dc1.i(vdutl)
setscale time
wrdata vmon_up.dat hi lo isupply isupplyl
setplot new
let time = 3.2 - dc2.v(vctrl)
let hi = dc2.v(hi)
let lo = dc2.v(lo)
setscale time
wrdata vmon_down.dat hi lo
rusage
.endc

.end
