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
```

## Results

Every figure below comes from the schematics, because no block is drawn yet. The line, interp and buffer figures are from `signoff run signoff/rawpi.toml` in CI, and the loop figures from the loop bench run alone at the typical corner (`make loop`), which runs the same deck. The model, the control logic and the flow are not built yet, so their rows stand in signoff/pending with the rows that are not met.

| row | limit | typ | slow | fast | run |
| --- | --- | --- | --- | --- | --- |
| transistor loop locks, released 30 ps short at 3 GHz | 1 | 1 | not run (see pending) | - | loop |
| static phase error | 6 ps | +1.0 ps | not run | - | loop |
| power, both supplies | 150 mW | 101 mW | | | loop |
| logic clock divide ratio | 32 | 32.000 | not run | - | loop |
| highest input frequency | 3.0 GHz or more | 4.61 GHz | 3.18 GHz | 6.24 GHz | line |
| lowest input frequency | 2.0 GHz or less | 1.13 GHz | 0.80 GHz | 1.75 GHz | line |
| band overlap | 5% or more | 7.4% | 5.5% | 7.5% | line |
| tap spacing error | 4 ps | 0.72 ps | 0.80 ps | 0.58 ps | line |
| interpolator INL in a tap interval, mirrored / in-order | 1.3 ps | 0.95 / 0.87 ps | 3.07 / 2.93 ps | 1.87 / 1.92 ps | interp |
| phase INL over 128 codes, mirrored / in-order | 6 ps | 0.70 / 0.69 ps | 1.58 / 1.65 ps | 0.98 / 1.02 ps | interp |
| monotonic over 128 codes, mirrored / in-order | 1 | 1 / 1 | 1 / 1 | 1 / 1 | interp |
| output duty cycle | 48 to 52% | 51.2% | 54.2% | - | buffer |
| added jitter for 25 mV of 10 MHz supply ripple (stretch) | 2 ps pk-pk | 0.18 ps | | | loop |

A dash is a figure that this run did not give: the loop bench stops before the release at slow, and the fast loop and fast buffer runs had not been read when this table was written. Mismatch runs of the line stop in the line search, and those of the interpolator and buffer are not run yet because of their CPU cost. Random jitter, loop bandwidth and cold start need the model. The line sets C0 against CK to within 8 ps, the receiver keeps its duty within 49.90 to 50.26% over four mismatch samples, and the PFD and pump give the right sign at all eight release phases at every corner.

The lock transient (doc/lock_transient.png) and the tuning curves (doc/tuning_curves.png) are made by `make plots`.

## Setting up

The project needs the tools of this machine's chip image on PATH: ngspice 45, xschem with the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending.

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
| rawpi/ | measurement code and the line-setting search the benches share |
| rtl/ | rawpi_ctrl and its submodules; `make table` and `make slew` run them in Icarus for the interpolator and slew benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures, datasheet and plots |
| tests/ | pytest tests of the measurement code and the decoder |
