# Rawpi datasheet

Rawpi is a receive-side multiphase delay-locked loop for a forwarded 2.0 to 3.0 GHz clock on IHP SG13G2. It gives eight taps 45 degrees apart and a sampling clock placed in 128 steps per period, and a logic clock at fin/32.

Every figure here is from the schematics, simulated in ngspice by `signoff run signoff/rawpi.toml` in CI. No block is drawn yet, so nothing is extracted. A dash marks a figure that was not run, and signoff/pending gives the reason.

## Operating conditions

| quantity | value |
| --- | --- |
| input clock | 2.0 to 3.0 GHz, differential, 50 ohm source, 200 to 400 mV per side |
| analog supply vdda | 2.5 V +-5% |
| logic supply vddl | 1.2 V +-5% |
| temperature | -40 to 125 C |
| reference current iref | 100 uA into the iref pin |

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| clkp, clkn | in | AC coupled | forwarded clock |
| iref | in | current | 100 uA reference |
| rst_n | in | 1.2 V | resets the divide-by-8 |
| cp_en, preset | in | 1.2 V | pump enable, vctrl preset to 1.9 V |
| band0 to band2 | in | 1.2 V | delay band, 0 shortest |
| sela0, sela1, selb0, selb1 | in | 1.2 V | tap selects of muxes A and B |
| cell0 to cell15 | in | 1.2 V | interpolator cell states from the fill decoder |
| sclkp, sclkn | out | CML | sampling clock to the samplers' load |
| clk_logic | out | 1.2 V | fin/32 |
| samp1 to samp4 | out | 1.2 V | t1 to t4 sampled on C0's edge |
| vmon_hi, vmon_lo | out | 1.2 V | vctrl above 2.0 V or below 1.1 V |
| vctrl | inout | analog | loop control voltage, for test |

## Performance

| figure | limit | typ | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| locks from 30 ps short at 3 GHz | yes | yes | - | - | loop |
| static phase error | 6 ps | +1.0 ps | - | - | loop |
| power, both supplies | 150 mW | 101 mW | | | loop |
| highest frequency, band 0 at the top of the window | 3.0 GHz | 4.61 GHz | 3.18 GHz | 6.24 GHz | line |
| lowest frequency, band 7 at the bottom of the window | 2.0 GHz | 1.13 GHz | 0.80 GHz | 1.75 GHz | line |
| smallest band overlap | 5% | 7.4% | 5.5% | 7.5% | line |
| tap spacing error | 4 ps | 0.72 ps | 0.80 ps | 0.58 ps | line |
| capacitance on vctrl | | 665 fF | 611 fF | 770 fF | line |
| C0 to CK skew | | 4.2 ps | 8.0 ps | 2.7 ps | line |
| duty cycle at the samplers' load | 48 to 52% | 51.2% | 54.2% | - | buffer |
| added jitter, 25 mV of 10 MHz ripple | 2 ps pk-pk | 0.18 ps | | | loop |

## Interpolator in both fill modes

| figure | limit | fill | typ | slow | fast |
| --- | --- | --- | --- | --- | --- |
| INL within a tap interval | 1.3 ps | mirrored | 0.95 ps | 3.07 ps | 1.87 ps |
| | | in-order | 0.87 ps | 2.93 ps | 1.92 ps |
| phase INL over 128 codes | 6 ps | mirrored | 0.70 ps | 1.58 ps | 0.98 ps |
| | | in-order | 0.69 ps | 1.65 ps | 1.02 ps |
| monotonic | yes | mirrored | yes | yes | yes |
| | | in-order | yes | yes | yes |

The in-order rows are printed for comparison and gate nothing.

## Not yet given

Random jitter, loop bandwidth and cold start need the phase-domain model, which is not built. The mismatch figures of tap spacing, interpolator INL and duty cycle are not available: the line search stops in the mismatch samples, and the interpolator and buffer benches are too slow to run their samples in CI yet.
