# Rawpi

Rawpi is the receive-side clock of a die-to-die lane on IHP SG13G2. It locks a delay line to a forwarded 2.0 to 3.0 GHz clock and places the sampling clock anywhere in the period in 128 steps (2.60 ps at 3 GHz). An npn13G2 CML receiver drives four CML delay stages that a delay-locked loop holds at half a period, giving eight taps 45 degrees apart. A tap select hands two adjacent taps to a sixteen-cell mirrored current-steering interpolator, and a CML buffer drives the samplers. Two CML dividers and a CMOS divide-by-8 make the logic clock at fin/32. The analog supply is 2.5 V and the logic supply 1.2 V.

```
 clk_in ─► RX ─┬─► C0 ─┬─► S1 ─► S2 ─► S3 ─► S4 ─┬─► dummy stage
 (50 ohm)      │       │    ▲ vctrl, band[2:0]    │
               │       └──────────► PFD ◄── inv ──┘
               │                     │ UP, DN
               │                    CP ─► vctrl (loop capacitor, preset to 1.9 V, VMON)
               ├─► CK ─► SAMP x4 (t1..t4) ─► logic
               │   taps ─► TAPSEL ─► PI (16 cells) ─► OBUF ─► sampling clock
               └─► aux ─► DIV2 ─► DIV2 ─► C2C ─► DIV8 ─► clk_logic
      VREF (bandgap: preset and vmon levels) ─► RBIAS (replica, 300 mV swing) ─► every tail
      rawpi_ctrl (clk_logic: search, lock, band tracking, registers, fill decoder, code slew)
          ◄── samplers, vmon flags      ──► band, preset, cp_en, tap selects, cell bits
```

## Results

Every figure below comes from the schematics, because no block is drawn yet, and from the clean-clone CI run of commit e6cddd5 (`.ci/run`, `signoff run signoff/rawpi.toml -j 8`, empty HOME), unless the row says model. Later commits change no circuit or bench result. Model figures come from the phase-domain model fed by transistor measurements at the corner; its random jitter is an estimate from .noise sensitivities and device noise, never read from a noiseless transient. Rows that are not met, and every part not built, stand in signoff/pending with their reason.

| row | limit | typ | slow | fast | run |
| --- | --- | --- | --- | --- | --- |
| transistor loop locks, released 30 ps short at 3 GHz | 1 | 1 | no figure (pending) | no figure (pending) | loop |
| static phase error | within 6 ps | +1.07 ps | - | - | loop |
| power, both supplies | 150 mW | 109.5 mW | | | loop |
| logic clock divide ratio | 32 | 32.000 | - | - | loop |
| highest input frequency | 3.0 GHz or more | 4.60 GHz | 3.19 GHz | 6.23 GHz | line |
| lowest input frequency | 2.0 GHz or less | 1.12 GHz | 0.80 GHz | 1.75 GHz | line |
| band overlap | 5% or more | 7.3% | 5.6% | 7.5% | line |
| tap spacing error, line set to half a period by a vctrl source | 4 ps | 1.25 ps | 1.45 ps | 0.73 ps | line |
| interpolator INL in a tap interval, mirrored / in-order | 1.3 ps | 0.91 / 0.84 ps | 2.10 / 2.13 ps | 1.67 / 1.92 ps | interp |
| phase INL over 128 codes, mirrored / in-order | 6 ps | 0.71 / 0.74 ps | 1.57 / 1.56 ps | 0.99 / 1.00 ps | interp |
| monotonic over 128 codes, mirrored / in-order | 1 | 1 / 1 | 1 / 1 | 1 / 1 | interp |
| output duty cycle | 48 to 52% | 51.3% | 55.1% | no figure (pending) | buffer |
| loop bandwidth at 3 GHz / 2 GHz (model, not yet checked against the transistor loop) | 8 to 50 MHz, 15 to 25 MHz at typ 3 GHz | 23.2 / 14.0 MHz | 23.4 / 19.5 MHz | 21.3 / 16.7 MHz | model |
| loop bandwidth at 3 GHz, fitted to the transistor lock transient (design review L7) | 15 to 25 MHz at typ | 24 to 31 MHz, above the row | | | loop |
| random jitter at 3 GHz / 2 GHz (model estimate) | 0.5 ps rms | 0.67 / 0.78 ps | 1.05 / 1.13 ps | 0.47 / 0.54 ps | model |
| cold start at 3 GHz / 2 GHz (model) | 2 us | 0.76 / 1.12 us | 0.89 / 1.12 us | 0.76 / 1.12 us | model |
| band search at the preset, 3 GHz / 2 GHz: band kept, its delay below half a period | a band whenever band 0 is short, delay below half a period | 2, 4.7 ps / 3, 30.9 ps | 0, 10.7 ps / 1, 36.7 ps | 3, 20.4 ps / 6, 20.6 ps | probe |
| added jitter for 25 mV of 10 MHz supply ripple (stretch) | 2 ps pk-pk | 0.29 ps | | | loop |
| control logic bench: failed checks, cases, unknowns after reset | 0, at least 7, 0 | 0, 27, 0 | | | logic |

A dash is a figure that the run did not give. At slow the loop bench stops before the release, because band 0 at the preset is only about 10 ps short of half a period, and at fast the loop deck finds no operating point. The ripple figure is read over about a third of one 10 MHz ripple period, which is less than the specification asks (see signoff/pending). The fast buffer run does not finish within its 30 minutes. In the tap spacing mismatch run 5 of 16 line samples ran and read 40.6 to 47.1 ps against 4 ps, and the other 11 stop at the operating point or lose the line's edges. The interpolator and buffer mismatch samples stop for their cost (see signoff/pending). The tap spacing is read with the line set to exactly half a period by a vctrl source, and in lock the static phase error adds to the t4 to t5 interval. The model's bandwidth meets the 15 to 25 MHz row at typical 3 GHz, but the transistor loop settles faster, at 24 to 31 MHz, and the model has not yet been compared with the transistor loop (signoff/pending). The interval INL misses 1.3 ps at slow and fast.

The circuits designed since the first loop (offset loops on every line stage, buffered samplers, a DC-coupled Gray tap select with the array's wire loads, a degenerated buffer with a duty loop, a new PFD and pump, vmon's window comparators) meet their rows on their own benches but are not in this design yet: merged, the top level finds no DC operating point (doc/failures.md). doc/design_review.rst gives each case with its result.

### CPU time

That whole `.ci/run` took 3556 s (59 minutes) on 8 cores, against an aim of 30 minutes, with its fast buffer run cut at 30 minutes. CPU seconds of each bench run, as the benches print them (cpu_s), from that run:

| bench | typ | slow | fast | other runs |
| --- | --- | --- | --- | --- |
| line | 463 | 392 | 484 | 5 of 16 mismatch samples ran to the end, 2362 s together; the others stop early |
| interp | 692 | 808 | 920 | mismatch samples stop at once |
| buffer | 838 | 283 | cut at 30 minutes | mismatch samples stop at once |
| loop | 1074 | stops before the release | stops at its operating point | ripple 1049; 2 GHz stops at 6.9 ns, time step too small |
| model | 341 | 464 | 772 | 3 GHz and 2 GHz at each corner, 332 to 804 each |
| probe, 3 GHz / 2 GHz | 388 / 555 | 465 / 279 | 492 / 658 | |
| pfdcp | 142 | 142 | 194 | |
| rx, vref, vmon | 3 to 20 | 4 to 24 | 4 to 26 | |
| logic | 46 (no corner) | | | |

The faults check (the logic fault and the loop capacitor fault, each rerunning its bench on a patched copy) took 309 s of wall time.

The lock transient (doc/lock_transient.png) and the tuning curves (doc/tuning_curves.png) are made by `make plots`, and the phase noise by source (doc/phase_noise.png, model estimate) by `make noise`.

## Setting up

The project needs the tools of this machine's chip image on PATH: ngspice 45, xschem with the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog, Yosys, Python 3 with numpy, scipy, matplotlib, pytest and cocotb, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending.

```
make loop     # the transistor loop at the typical corner, with its figures
make check    # what CI runs: build, tests, signoff run on each configuration, pending list
```

`make plots` remakes the tuning curves and the lock transient in doc/.

## Where things are

| folder | contents |
| --- | --- |
| xschem/ | the leaf cells, one schematic each |
| spice/ | the line, loop and top levels, hand-written SPICE |
| benches/ | ngspice decks and Python command benches |
| rawpi/ | measurement code, the runner and the line-setting search the benches share, and the phase-domain model (rawpi/model/) |
| rtl/ | rawpi_ctrl and its submodules; `make table` and `make slew` run them in Icarus for the interpolator and slew benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures, datasheet and plots |
| tests/ | pytest tests, the logic bench's cases (tests/logic/), generated band tables (tests/cases/model/) and the planted faults (tests/faults/) |
