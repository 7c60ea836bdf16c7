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

Every figure below comes from the schematics, because no block is drawn yet, and from the clean-clone CI run of commit 7ec5665, the last design change (`.ci/run`, `signoff run signoff/rawpi.toml -j 8`, empty HOME), unless the row says model. Model figures come from the phase-domain model fed by transistor measurements at the corner; its random jitter is an estimate from .noise sensitivities and device noise, never read from a noiseless transient. Rows that are not met, and every part not built, stand in signoff/pending with their reason.

| row | limit | typ | slow | fast | run |
| --- | --- | --- | --- | --- | --- |
| transistor loop locks, released 30 ps short at 3 GHz | 1 | 1 | no figure (pending) | no figure (pending) | loop |
| static phase error | within 6 ps | +1.04 ps | - | - | loop |
| power, both supplies | 150 mW | 102.4 mW | | | loop |
| logic clock divide ratio | 32 | 32.000 | - | - | loop |
| highest input frequency | 3.0 GHz or more | 4.61 GHz | 3.19 GHz | 6.24 GHz | line |
| lowest input frequency | 2.0 GHz or less | 1.13 GHz | 0.80 GHz | 1.75 GHz | line |
| band overlap | 5% or more | 7.4% | 5.6% | 7.5% | line |
| tap spacing error | 4 ps | 0.72 ps | 0.80 ps | 0.58 ps | line |
| interpolator INL in a tap interval, mirrored / in-order | 1.3 ps | 0.86 / 0.80 ps | 1.67 / 1.73 ps | 1.68 / 1.91 ps | interp |
| phase INL over 128 codes, mirrored / in-order | 6 ps | 0.80 / 0.76 ps | 1.63 / 1.35 ps | 1.01 / 1.05 ps | interp |
| monotonic over 128 codes, mirrored / in-order | 1 | 1 / 1 | 1 / 1 | 1 / 1 | interp |
| output duty cycle | 48 to 52% | 51.2% | 54.1% | no figure (pending) | buffer |
| loop bandwidth at 3 GHz / 2 GHz (model) | 8 to 50 MHz, 15 to 25 MHz at typ 3 GHz | 23.2 / 14.3 MHz | 22.9 / 19.8 MHz | 22.2 / 17.0 MHz | model |
| random jitter at 3 GHz / 2 GHz (model estimate) | 0.5 ps rms | 0.67 / 0.77 ps | 1.05 / 1.12 ps | 0.47 / 0.53 ps | model |
| cold start at 3 GHz / 2 GHz (model) | 2 us | 0.76 / 1.12 us | 0.76 / 1.12 us | 0.76 / 1.12 us | model |
| added jitter for 25 mV of 10 MHz supply ripple (stretch) | 2 ps pk-pk | 0.29 ps | | | loop |
| control logic bench: failed checks, cases, unknowns after reset | 0, at least 7, 0 | 0, 27, 0 | | | logic |

A dash is a figure that the run did not give. At slow the loop bench stops before the release, because band 0 at the preset is only about 10 ps short of half a period, and at fast the loop deck finds no operating point. The ripple figure is read over about a third of one 10 MHz ripple period, which is less than the specification asks (see signoff/pending). The fast buffer run and the line, interpolator and buffer mismatch samples stop at their operating point or for their cost (see signoff/pending). The interval INL misses 1.3 ps at slow and fast.

The circuits designed since the first loop (offset loops on every line stage, buffered samplers, a DC-coupled Gray tap select with the array's wire loads, a degenerated buffer with a duty loop, a new PFD and pump, vmon's window comparators) meet their rows on their own benches but are not in this design yet: merged, the top level finds no DC operating point (doc/failures.md). doc/design_review.rst gives each case with its result.

### CPU time

That whole `.ci/run` took 3164 s (53 minutes) on 8 cores, against an aim of 30 minutes. CPU seconds of each bench run, as the benches print them (cpu_s), from that run:

| bench | typ | slow | fast | other runs |
| --- | --- | --- | --- | --- |
| line | 407 | 406 | 441 | 4 of 16 mismatch samples ran to the end, 2588 s together; the others stop early |
| interp | 682 | 934 | 903 | mismatch samples stop at once |
| buffer | 484 | 407 | stops at its operating point | mismatch samples stop at once |
| loop | 1002 | stops before the release | stops at its operating point | ripple 998; 2 GHz stops at its first time point |
| model | 322 | 461 | 631 | 3 GHz and 2 GHz at each corner, 314 to 639 each |
| pfdcp | 114 | 132 | 150 | |
| rx, vref, vmon | 4 to 16 | 4 to 22 | 4 to 25 | |
| logic | 28 (no corner) | | | |

The faults check (the logic fault and the loop capacitor fault, each rerunning its bench on a patched copy) took 375 s of wall time.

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
