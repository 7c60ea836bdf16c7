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

RESULTS_TABLE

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
| rtl/ | the fill decoder; `make table` runs it in Icarus for the interpolator bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures, datasheet and plots |
| tests/ | pytest tests of the measurement code and the decoder |
