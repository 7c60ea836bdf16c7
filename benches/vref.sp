Rawpi reference levels

.param tramp=1u
.param tpreset1=2u
.param tstep=2.5u
.param tpreset2=4u
.param tstop=4.5u

* SUPPLIES
* One source runs the whole sequence: ramp from zero, then 10 ns steps to
* both ends of the supply range and back.
Vdda vdda 0 DC {vdd} PWL(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+10n} 2.625 {tstep+0.5u} 2.625
+ {tstep+0.5u+10n} 2.375 {tstep+1u} 2.375 {tstep+1u+10n} {vdd})
* The chip's reference current rises with the supply.
Iref vdda iref DC 100u PWL(0 0 {tramp} 100u)

Xvref iref vbg v2p0 v1p9 v1p85 v1p25 v1p1 vdda 0 vref

* LOADS (estimates)
* rbias input and wire on vbg, vmon inputs on v2p0 and v1p1, preset switch on v1p9
Cvbg vbg 0 100f
Cv2p0 v2p0 0 100f
Cv1p1 v1p1 0 100f
Cv1p9 v1p9 0 50f

* BENCH MODEL: preset switch and loop capacitor
* The loop capacitor is first charged to 1.1 V, then to 2.5 V, and each time
* switched onto v1p9 through 1 kohm.
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
.model bench_charge sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vcharge vcharge 0 PWL(0 1.1 {tpreset1+0.1u} 1.1 {tpreset1+0.1u+1n} 2.5)
Vpreset preset 0 PWL(0 0 {tpreset1} 0 {tpreset1+10p} 1 {tpreset1+0.2u} 1 {tpreset1+0.2u+10p} 0
+ {tpreset2} 0 {tpreset2+10p} 1)
Vpreload preload 0 PWL(0 1 {tpreset1-1n} 1 {tpreset1-1n+10p} 0 {tpreset1+0.3u} 0 {tpreset1+0.3u+10p} 1
+ {tpreset2-1n} 1 {tpreset2-1n+10p} 0)
Spreset v1p9 loop preset 0 bench_switch
Scharge vcharge loop preload 0 bench_charge
Cloop loop 0 2p

.option method=trap

.control
set num_threads=1

* Every figure comes from transients that start with the supply at zero.
* A cold operating point of vref found from scratch does not always converge,
* because the HBT self-heating nodes run away in the first iterations.
tran 0.5n 4.5u 0 0.5n

* LEVELS
meas tran vbg_v find v(vbg) at=1.9u
meas tran v2p0_v find v(v2p0) at=1.9u
meas tran v1p9_v find v(v1p9) at=1.9u
meas tran v1p1_v find v(v1p1) at=1.9u
let supply_power = -1e3 * vdda#branch * v(vdda)
meas tran power_mw avg supply_power from=1.8u to=1.9u
set final2 = $&v2p0_v
set final9 = $&v1p9_v
set final1 = $&v1p1_v
set finalg = $&vbg_v

* START-UP
let miss = abs(v(v2p0) / $final2 - 1)
let miss = max(miss, abs(v(v1p9) / $final9 - 1))
let miss = max(miss, abs(v(v1p1) / $final1 - 1))
let miss = max(miss, abs(v(vbg) / $finalg - 1))
meas tran t_settled when miss=0.01 fall=last from=0 to=1.9u
let startup_ns = 1e9 * t_settled
echo "startup_ns = $&startup_ns"

* PRESET
* Preset time runs from the switch closing until the loop capacitor stays
* within 1% of the preset level.
let loop_miss = abs(v(loop) / $final9 - 1)
meas tran t_preset1 when loop_miss=0.01 fall=last from=2u to=2.2u
meas tran t_preset2 when loop_miss=0.01 fall=last from=4u to=4.5u
let preset_ns = 1e9 * max(t_preset1 - 2e-6, t_preset2 - 4e-6)
echo "preset_ns = $&preset_ns"

* SUPPLY RANGE
* Settled levels at the end of the 2.625 V and 2.375 V plateaus.
meas tran v2p0_hi find v(v2p0) at=2.99u
meas tran v1p9_hi find v(v1p9) at=2.99u
meas tran v1p1_hi find v(v1p1) at=2.99u
meas tran vbg_hi find v(vbg) at=2.99u
meas tran v2p0_lo find v(v2p0) at=3.49u
meas tran v1p9_lo find v(v1p9) at=3.49u
meas tran v1p1_lo find v(v1p1) at=3.49u
meas tran vbg_lo find v(vbg) at=3.49u
let spread = max(abs(v2p0_hi - v2p0_lo), abs(v1p9_hi - v1p9_lo))
let spread = max(spread, max(abs(v1p1_hi - v1p1_lo), abs(vbg_hi - vbg_lo)))
let supply_mv = 1e3 * spread
echo "supply_mv = $&supply_mv"

* SUPPLY STEPS
meas tran step_hi max v(v1p9) from=2.5u to=4u
meas tran step_lo min v(v1p9) from=2.5u to=4u
meas tran bg_hi max v(vbg) from=2.5u to=4u
meas tran bg_lo min v(vbg) from=2.5u to=4u
let step_mv = 1e3 * max(step_hi - $final9, $final9 - step_lo)
let vbg_step_mv = 1e3 * max(bg_hi - $finalg, $finalg - bg_lo)
echo "supply_step_mv = $&step_mv"
echo "vbg_step_mv = $&vbg_step_mv"

* SLOW POWER-UP
alterparam tramp=50u
alterparam tpreset1=60u
alterparam tstep=70u
alterparam tpreset2=80u
alterparam tstop=55u
reset
tran 20n 55u 0 20n
let miss = abs(v(v2p0) / $final2 - 1)
let miss = max(miss, abs(v(v1p9) / $final9 - 1))
let miss = max(miss, abs(v(v1p1) / $final1 - 1))
let miss = max(miss, abs(v(vbg) / $finalg - 1))
meas tran t_slow when miss=0.01 fall=last
let startup_slow_us = 1e6 * t_slow
echo "startup_slow_us = $&startup_slow_us"

rusage
.endc

.end
