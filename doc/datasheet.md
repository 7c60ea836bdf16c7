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
| samplers' load on sclkp and sclkn | 300 um of wire (25 fF, 30 ohm, 25 fF) and 120 fF of samplers on each side, as the buffer and interpolator benches use |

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
| samp1 to samp4 | out | 1.2 V | t1 to t4 sampled about 1 ps before C0's rising edge |
| vmon_hi, vmon_lo | out | 1.2 V | vctrl above 2.0 V or below 1.1 V |
| vctrl | inout | analog | loop control voltage, for test |

## Performance

Figures from the schematics in the clean-clone CI run of commit e6cddd5, except the samplers' decision, which comes from `signoff sim` samp bench runs of commit 8e9c4df, and the model rows, which come from the phase-domain model fed by transistor measurements at each corner in that CI run. Random jitter is an estimate from .noise sensitivities and device noise.

| figure | limit | typ | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| locks from 30 ps short at 3 GHz | yes | yes | - | - | loop |
| static phase error | within 6 ps | +1.07 ps | - | - | loop |
| power, both supplies | 150 mW | 109.5 mW | | | loop |
| highest frequency, band 0 at the top of the window | 3.0 GHz | 4.60 GHz | 3.19 GHz | 6.23 GHz | line |
| lowest frequency, band 7 at the bottom of the window | 2.0 GHz | 1.12 GHz | 0.80 GHz | 1.75 GHz | line |
| smallest band overlap | 5% | 7.3% | 5.6% | 7.5% | line |
| band kept by the search at 3 GHz / 2 GHz, its delay below half a period at the preset | | 2, 4.7 ps / 3, 30.9 ps | 0, 10.7 ps / 1, 36.7 ps | 3, 20.4 ps / 6, 20.6 ps | probe |
| tap spacing error, line set to half a period by a vctrl source | 4 ps | 1.25 ps | 1.45 ps | 0.73 ps | line |
| capacitance on vctrl | | 665 fF | 611 fF | 770 fF | line |
| C0 to CK skew | | 3.6 ps | 6.1 ps | 2.4 ps | line |
| samplers' decision against CK's crossing | | -5.0 ps | -6.9 ps | -3.6 ps | samp |
| duty cycle at the samplers' load | 48 to 52% | 51.3% | 55.1% | - | buffer |
| loop bandwidth at 3 GHz / 2 GHz, not yet checked against the transistor loop | 8 to 50 MHz, 15 to 25 MHz at typ 3 GHz | 23.2 / 14.0 MHz | 23.4 / 19.5 MHz | 21.3 / 16.7 MHz | model |
| loop bandwidth at 3 GHz, fitted to the transistor lock transient (design review L7) | 15 to 25 MHz at typ | 24 to 31 MHz | | | loop |
| random jitter at 3 GHz / 2 GHz, 100 kHz to 1.5 GHz (estimate) | 0.5 ps rms | 0.67 / 0.78 ps | 1.05 / 1.13 ps | 0.47 / 0.54 ps | model |
| cold start at 3 GHz / 2 GHz | 2 us | 0.76 / 1.12 us | 0.89 / 1.12 us | 0.76 / 1.12 us | model |
| added jitter, 25 mV of 10 MHz ripple, read over about a third of a ripple period | 2 ps pk-pk | 0.29 ps | | | loop |

The cold start counts the search's steps from reset to the release, the 32-cycle lock count and settling. At slow, 3 GHz the search keeps band 0 and reads it in a fourth step, so that start takes 0.13 us longer than at typ.

The tap spacing is read with the line set to exactly half a period by a vctrl source. In lock the static phase error adds to the t4 to t5 interval. The model's bandwidth meets the 15 to 25 MHz row at typical 3 GHz, but the transistor loop settles at 24 to 31 MHz there (design review L7), and the model has not yet been compared with the transistor loop.

## Interpolator in both fill modes

| figure | limit | fill | typ | slow | fast |
| --- | --- | --- | --- | --- | --- |
| INL within a tap interval | 1.3 ps | mirrored | 0.91 ps | 2.10 ps | 1.67 ps |
| | | in-order | 0.84 ps | 2.13 ps | 1.92 ps |
| phase INL over 128 codes | 6 ps | mirrored | 0.71 ps | 1.57 ps | 0.99 ps |
| | | in-order | 0.74 ps | 1.56 ps | 1.00 ps |
| monotonic | yes | mirrored | yes | yes | yes |
| | | in-order | yes | yes | yes |

The in-order rows are printed for comparison and gate nothing. In this design both fills keep the physical states within one cell and the schematic holds no wire loads of the array, so the two modes differ only by noise. The pi schematic with estimated wire loads gave 0.567 ps mirrored against 0.597 ps in-order at typ on its own bench, and is not in this design yet.

## Not yet given

The loop's figures at slow, fast and 2 GHz are not available: at slow 3 GHz band 0 at the preset is only about 10 ps short of half a period, so the 30 ps short release cannot be placed, at fast the loop deck finds no operating point, and at 2 GHz it stops 6.9 ns into the run with a time step too small. In the tap spacing mismatch run 5 of 16 samples ran and read 40.6 to 47.1 ps against 4 ps, and the other 11 stop at the operating point or lose the line's edges, because this design has no offset loops. The mismatch figures of interpolator INL and duty cycle are not available, because the interpolator and buffer samples are too slow to run in CI. The loop bandwidth at the low end of the window falls to 5.4 to 9.5 MHz in the model.
