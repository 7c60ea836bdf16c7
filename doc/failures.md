# Design failures

Each entry is a failure met while designing Rawpi, with its cause and the fix.

## Fill decoder port named cell

Icarus rejected the decoder because `cell` is a reserved word in SystemVerilog. The output vector is named `cells[15:0]`, while the interpolator's SPICE ports keep the names cell0 to cell15.

## ngspice reports no CPU time

This ngspice build prints only wall-clock analysis and elapsed times, even with `rusage all`, and a wall time under load reads up to twice the CPU time. The benches run ngspice as a child process and take its CPU time from the kernel's account of the finished child.

## vref

- The hv PMOS mirror at W/L 4/2 needed 1.26 V of Vsg, which saturated the core and left vbg at 2.1 V. The mirror is now W/L 20/1.
- The npn13G2 zero-TC point is near 1.04 V, not 1.2 V. A divider of like rppd units in the core scales it to 1.2 V.
- The level amplifier had -7 degrees of phase margin, -22 with the 2 pF preset load, from a right-half-plane Miller zero near 36 MHz. A wider pass device and a 3 pF Miller capacitor with a 3 kohm zero resistor fixed it.
- A PMOS common-source output passed 250 mV supply steps onto vbg. vbg is now driven by an npn follower with a grounded compensation capacitor, and the mirror diode moved to the 8x side to keep the loop sign.
- An NMOS-follower start-up held the core at 1.45 V because of body effect, and a start-up release sensed at the NMOS threshold released too early at fast and -40 C. A PMOS pull-up now starts the core, and the release senses a copy of twice the core current against a 2.5 uA sink, which also holds at slow and -40 C.
- vref does not start when the supply and iref step up within a nanosecond. With supply ramps of 100 ns or more it starts at every corner.

## rx

- Single Nx=2 devices spread the duty over 49.83 to 50.48% in the mismatch run, because the kit gives every HBT instance the same area spread whatever its Nx. The followers and the main pair are now two Nx=1 devices a side. The vref core uses 16 and 16 instances for the same reason.
- The duty read 49.92% at first because the coupling capacitors charged from the clock's starting phase. The testbench source now starts at its mean.

## PFD and charge pump

- With the reset level equal to the latch high level the reset was slow and left the DN flop set. The latch loads now hang 150 mV below vdda.
- With rsil in every gate the reset pulse spread from 50 to 157 ps over the corners. rhigh flops and a mixed rsil and rhigh reset-gate tail give 57 to 68 ps at typ, slow and fast, but not at the crossings (listed as open).
- A floating node between an off NMOS and an npn tail stopped the first transient point. The enable is now a resistor divider with a disarm buffer.
- PMOS mirrors pulled to vdda while en was low gave almost no pump current for a nanosecond after release. A 30 uA keep-alive holds both mirrors biased, and enb steals the switch tails.
- The DN path settled slower than UP and vctrl moved the wrong way right after release. DN is now driven from a copy of the UP source into a 1:1 npn mirror.
- The DN sink ran at Vce 1.75 V with vctrl at 2.0 V, over the 1.6 V limit of npn13G2. A 0.6 V emitter drop fixed it.
- The vmon high flag never asserted because its second stage gave 3 uA against a 24 uA pull-up. A stronger second stage and a 100 kohm pull-up fixed it.

## Dividers, converter and level shifter

- The level shifter took 1.06 ns at slow against a 1 ns aim. Larger inverters and pull-downs give 0.82 ns.
- The first static-current reading of the level shifter took the peak of integration ringing. It is now a time average over a settled window.
- A 2 GHz divider run stopped with "timestep too small" after the npn13G2 thermal node turned NaN at a pulse-source breakpoint. The testbench clock is now a sine with a third harmonic that starts at its peak.

## Samplers decided before C0's edge

The band search failed at the slow corner at 3.0 GHz and never released the loop. Band 0 was 9.3 ps short of half a period at the preset and could lock, but the t4 sampler read it long, so every probe read long, the fourth step read band 0 long too, and search failed was set. At typ the search kept band 1 at 3 GHz although band 2 was 4.5 ps short. The probe bench shows both on the transistor top level.

- Cause: the samplers' master decided 10 to 14 ps before CK's crossing (samp bench, -14.1 ps at typ, -11.0 at slow, -10.2 at fast), while CK lags C0 by only 2 to 8 ps. The sampling instant therefore sat up to about 10 ps before C0's edge, and a band read short only when it was that far below half a period at the preset.
- The benches missed it because the line, interpolator and loop benches pick the band from the line's measured delay, never from the samplers, and the plant's band tables took the decision at CK's edge, which had the wrong sign. The samp bench also stopped at its operating point.
- Fix: faster clock followers (0.27 mA), a 0.28 mA master tail into 1.15 kohm, and a two-unit track switch keep the master tracking up to CK's crossing. The decision now falls 3.6 to 6.9 ps before CK's crossing, 0.8 to 1.4 ps before C0's edge. Each sampler draws about 1.4 mW more. The band tables take the decision point from a samp bench run at each corner.
- With the mended samplers the tap spacing error rose from 0.72 to 1.25 ps at typ and from 0.80 to 1.45 ps at slow, the slow interval INL from 1.67 to 2.10 ps and the slow duty cycle from 54.1 to 55.1% (CI runs before and after). This fits the samplers' input load changing with their clock phase (first-loop review L6), now with a 0.28 mA master. It was not examined further.
- The samp bench's deck stopped at its operating point, because an ideal 100 uA source fed vref's diode. The bench now runs as a command bench, feeds iref from 101 V through 1 Mohm as the line bench does, and starts its clock and data as sines at their mean.
- A trial with 60 fF more on each CK output, which delays CK to 22 ps after C0, also made the slow probe read band 0 short. It was not kept, because it moves the instant with the corner's CK delay instead of removing the early decision.

## Sampler and output buffer

- obuf read 49.8% with pulse sources because the unbalanced start left one device of each pair self-heated. The sources now start at their mean.
- An Nx=2 input pair in obuf spread the duty by 0.8% in the mismatch run, for the same reason as in rx. Eight unit devices a side give 49.7 to 50.4% over 16 seeds.
- The sampler's first CMOS converter took up to 0.85 ns because its mirrors fell into subthreshold. rppd degeneration keeps both mirrors on (0.48 to 0.68 ns).

## Loop testbench

- The operating point of the whole loop failed in gmin and source stepping, and the transient operating point ran the npn13G2 thermal nodes to NaN. A shunt of 100 Mohm on every node (`rshunt=1e8`) lets it converge in under a minute. It draws at most 25 nA from any node.
- A control edge that lands within femtoseconds of a clock breakpoint cut the time step to 1e-23 s and stopped the run. The loop testbench drives its clock as a sine with a third harmonic and its control edges as tanh steps, so no source has a breakpoint, and a run that still stops this way is repeated with a slightly smaller maximum step.
- The line's delay drifts for about 10 ns after the clock starts, while the varactor bias nodes settle. Released 12 periods after the clock started, the loop began about 100 ps short instead of 30 ps. The pump is now enabled after 60 periods.

## Delay stage and replica bias

- A PMOS varactor with its gate coupled to the output gave only 1.5:1 of capacitance, and an NMOS with source and drain on vctrl stepped over 0.2 V because of body effect. The varactor is now an inversion PMOS with its gate on vctrl and its coupled node biased through rppd, in three copies at staggered biases that spread the steps across the window.
- The first cut ran 29 ps a stage in band 0 at typical, too slow for 3 GHz at slow. L=2 um varactors and fingered band switches fixed it.
- Band steps compressed when every band was measured at one clock frequency, because a band clocked far above its own frequency loses gain. The line bench clocks each band at the frequency where the band below hands over, and the line search treats a lost clock as long.
- The replica amplifier saturated with its inputs near vdda, its reference PMOS was too weak, and at slow a 4u/1u mirror saturated the pair. Follower level shifts, a 40u/0.5u reference device and 10u/1u mirrors fixed them.
- An ideal 100 uA source into vref's diode stopped the line's operating point with NaN. The line testbench feeds iref through 1 Mohm from 101 V.
- Still open: the line is DC-coupled with a stage gain near 6 at DC and 1 to 2 at 3 GHz, so mismatch offsets grow along it. One of four mismatch samples gave 48.8 ps of spacing error and three lost the clock at the bottom of the window.

## Duty cycle

- Still open: the line loses 0.3 to 0.8% of duty a stage and the band-limited tap select enlarges it, so the sampling clock reads 51.3% at typical and 55.1% at slow, while obuf alone holds 50.0%.

## Control logic

- With band tracking only after lock, a cold start at slow 2.0085 and 2.5086 GHz never locked. Half a period sat 6 to 7 ps below a band's preset delay, the plant's samplers (then placed at CK's edge, 8 ps after C0 in the slow table, while the transistor samplers decided before C0) read that band short, the loop then needed vctrl above 2.0 V, the hi trip blocked the lock count, and four attempts set search failed after 1169 cycles. The lock wait now takes vmon's window requests too, so the release steps one band shorter and locks inside the window. A sweep of 25 such starts at typ and slow stays in the logic bench.
- A phase-continuous 2 to 3 GHz step is followed by band tracking, so it cannot show loss of lock. That case now expects tracking, and the loss case jumps to 4.19 GHz at typ, where band 3 cannot reach two thirds of a period before tracking acts.
- The out-of-range frequencies taken from the first loop (1.5 GHz at fast, 4 GHz at slow) are inside today's tables. The cases now place them from the typ table, at 0.64 and 6.46 GHz.
- The first bench counted a passed case without its check record as clean, which hid cold-start records written under other names. The bench now refuses such a case.
- A write lands one edge after it is driven, so the code may take one more step the old way before it turns. The slew bound and the search helper were corrected in the cases.
- NumPy in the plant used several threads inside vvp (180 CPU s over 76 s of wall time). The bench sets one thread and then takes about 33 CPU s.

## Phase-domain model

- A function named `measure` in rawpi/model/blocks.py hid the module rawpi.measure, so the first model run died after the line sweep. The module is imported there as `traces`.
- `write` after several noise analyses wrote the first analysis's spectrum every time. Each noise analysis leaves its totals plot current, so the deck steps back one plot before it writes.
- A stage's noise kept rising past 1 THz through the varactors' gate and channel resistances. Stage noise is counted to 40 GHz, above which the next CML pair does not follow.
- The varactor bias network is not one pole and one zero, because the bias dividers add a faster time constant. The fit misses by 4.4 to 6.0% at the slow corner's low window end and is held to 8%.
- A single PFD step of 20 ps gave UP and DN gains that disagreed by 40%, because the pump's current at zero skew drifts for about 10 ns after the start. Each stepped run is now read against a zero-skew run beside it.
- The PFD's reset shortens when one edge leads (74.6 ps at zero skew, 68.3 ps at 20 ps), so the charge per skew exceeds the static Icp and is not linear. The model carries the measured charge curve at 2, 5 and 12 ps.
- ngspice gives a source's current into its positive terminal, so the pump's output into the source holding vctrl is +i(vvctrl). The first pump runs had both paths negative.
- The pump deck's operating point with both switches on failed at fast and -40 C with 1 Tohm shunts. With 100 Mohm, as in the loop testbench, it converges.
- A PWL corner next to a clock edge stopped the sweep at typ with a time step of 8e-24 s in rbias's npn thermal node. The ramp is a B-source with rounded corners and no breakpoint.
- With the first loop's AC-coupled tap select the step table's buffer did not switch in its first 5 ns at slow, and the output mean drifted 6 to 21 mV at typ and fast, which put 3.6 to 16.8 ps of false INL into the table. The table is run again after 22 ns when the drift exceeds 1 mV.
- The plant first paired the first rising feedback edge after enable with the next reference edge, which sends a release between half a period and a period long to 1.5 periods. The arm waits for a falling feedback edge, as the PFD does.

## Merged top level has no operating point

The offset loops, the buffered samplers, the DC-coupled Gray tap select with the interpolator's wire loads, the degenerated obuf with its duty loop, and the new PFD and pump were each designed and run on their own benches. Merged, the whole loop finds no DC operating point at typ, slow or fast, and the chain decks of the interpolator and buffer benches fail the same way at slow (and at fast for some codes). Dynamic and true gmin stepping, source stepping and the transient operating point all fail. The first log line is an npn13G2 self-heating node receiving NaN ("The temperature limiting function received NaN"), after which every node is NaN and the first singular node named is the inner node of an rppd degeneration resistor in an interpolator half that is switched off (xpi.xre4ln), or vref's npn xqr0 in the chain decks.

- Tried without success: gmin from 1e-12 to 1e-9, rshunt from 1e7 to 1e12 and none, the Sparse solver, noopiter, pivrel, itl1, gminfactor, .nodeset of the floating interpolator nodes, .nodeset of all nodes from the line's own operating point, and the transient operating point with and without a supply ramp (it fails at its first point).
- The loop's operating point converges only with all four of dstage, samp, tapsel and obuf as in the first loop; each new cell alone breaks it.
- In the PFD, a reset asserted while disarmed now defines both master halves at the operating point, where they sat at their metastable point before. That fixed the PFD's own part but not the whole loop.
- The NaN and the resistor warning also appear in decks that converge, so they are not the cause. With the line stages' offset loops opened (diagnosis only), the loop's operating point converges at typ and slow; closing S2's loop alone brings the failure back, while the line with the interpolator and buffer converges with every loop closed. Another block of the loop takes part, and fast fails even with the loops open.
- Holding the offset loops' filter nodes by .ic lets slow through and not typ; vref and rbias replaced by sources let fast through and not typ or slow; without npn13G2 self-heating (diagnosis only) fast converges and typ and slow do not.
- With the clock still, every CML latch and divider sits at its metastable point, and the receiver's coupling keeps the line balanced whatever the source does. A power-up transient from zero (uic, supplies ramped over 2 ns) runs at every corner. Newton started from its end state converges at once at fast, and at typ only for the line deck and only when the power-up had the same band; the whole loop at typ still fails from its own settled power-up state.
- Taken out one at a time from the whole loop at typ (diagnosis only, vctrl or UP and DN from sources), the PFD and the pump each keep Newton from converging from the loop's own power-up state. With both out it converges in 12 iterations, while both CML dividers still sit exactly balanced. In that state every PFD latch is held in reset, and the pump is disabled with its switch tails taken by its enable devices. Those devices (XQ11 and XQ17) have base and collector both at vdda and carry a whole tail. In a deck of vref, rbias and the pump with enable low, Newton converges at typ and fast only with their self-heating off (diagnosis only) or with enb 0.1 V below vdda; at four times their area typ converges and fast does not.
- vref started late and rang (vbg 1.44 V near 100 ns, 2% low at 250 ns). A start-up sensed on vbg with a preset mirror settles it to 0.5% in 21 to 54 ns on the vref bench, at the cost of a five times larger response to supply steps, and with it the line deck's operating point fails at typ from zero.
- With the clock held during a power-up, the converter's tail device stopped the run (its pair and follower emitters had no DC path while vbn was low). Bleeds of a few uA fix that.
- Not fixed. The design that CI runs keeps the first loop's cells and vref, with its tap select changed to decode the Gray selects. The faster vref start-up and the converter's bleeds above are not in it. The merged design with power-up starts in every transistor bench has not yet run through a whole CI.

## Gray decode in the first loop's tap select

The first loop's tap select was made to decode Gray selects by swapping the decode outputs on the tail bases of the t6 and t8 pairs (t5 and t7 on mux B). At the operating point, with every select low, the circuit is the same as before, but the line's levels deck at fast then failed its operating point (singular at S4's varactor bias resistor, as in L11), and so did every fast run that holds the line. Only the matrix's node order had changed. The swap now sits on the decode switches' gates, and the fast operating point converges again. The same fragility stops the merged top level, above.

## Third-round block work

- Line offset loops: with 0.6 V at balance a fully steered error amplifier saturated the correction tail, whose base current pulled the shared vbn on Newton's iterates. The amplifier loads were halved (0.3 V at balance), which also halves the loop's gain.
- Line mismatch samples: the stage means start 99 to 360 mV off and the fast-state loops need 12 to 15 ns to pull them in, so a probe at 8 ns found no clock and a servo switched on at 4 ns drove vctrl to -1.3 V. Probes now start at 22.5 ns and the servo at 14 ns with vctrl clamped to the window. A sample then costs about 10 CPU minutes.
- Slow corner, long bands: the clock fades along the line (S4 swing down to 66 mV against 225 mV at C0), so the line sweep loses the clock in bands 4 to 7. A chip at slow near 2 GHz would see the same. The fix belongs in the stage and is not made.
- Samplers: the CMOS converter's mirror diodes carried no current when the slave was fully steered, which stopped the operating point in mismatch samples (L11). It is replaced by a resistor-loaded PMOS pair.
- Tap select: a switched tail heats for 5 ns after every mux change (3 K, 4% of its current), so each pair now conducts always and cascodes steer it. The cells' Cbc pulled the band-limited buses with the code (6.6 ps across an interval), fixed by neutralising devices. The first decode left a pulled-down cascode base only 0.15 V below vdda and a floating node between series switches, both mended.
- obuf: without followers the output pair's input capacitance loaded the degenerated stage (0.59 ps of amplitude to delay). An integrator capacitor to ground stepped the duty from 50.0 to 28.9% at release. Both mended.
- PFD and pump: at the bad crossing the first loop's PFD was reproduced with 15 of 16 wrong releases. A pump sink under an npn cascode saturated and gave DN at half of UP, so the sink is a cascoded hv NMOS mirror. vref alone finds no operating point at -40 C with ss or typical MOS, caused by the self-heating nodes in its coupled core and level loops. Not fixed.
- Benches: the interpolator transient's stop time was written with four digits, so each run ended 3 ps short and lost its last edge. ngspice substituted a sum of parameters without parentheses inside a B-source, which inverted en in the pfdcp bench, so every such term is a named parameter. A pwl() runs its last segment on past its last point, so each now ends flat.
