Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second review of the plan found five more cases (S1 to S5). Each case below names its fix and the test or run that covers it. A result of "not run yet" means the covering test does not exist or has not been run on the current design.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - Slow corner at 3 GHz: the upper bands pass one period, so t4 alone reads short by aliasing and the search keeps a band that can only lock at 1.5 periods, for ever.
     - high
     - A probe reads short only when t1 to t4 all sample low.
     - Logic bench from reset at 2.7 and 3.0 GHz with the slow-corner band table, model cold start at slow.
     - Logic bench (Icarus around the phase-domain plant, slow table at 125 C): the scripted R1 line keeps band 2, slow 3.0 and 2.7 GHz keep band 0 and lock in 83 cycles, at 2.84 GHz (where slow band 4 is 1.15 periods) the logic keeps band 0 and locks; the t4-alone logic fault fails 13 checks. Model cold start at slow, 3 GHz: no harmonic lock, 0.885 us. Probe bench (transistors): the slow search keeps band 0 at 3 GHz and band 1 at 2 GHz
   * - R2
     - Released 30 ps short, a PFD that accepts C0's edge first pairs each reference edge with the following feedback edge and drives vctrl to the short end.
     - high
     - After en rises the reference flop stays reset until the first feedback edge.
     - pfdcp bench, en released at eight phases with UP and DN sign checked; loop bench released from the short side at every corner.
     - pfdcp (schematic): 0 of 16 releases with the wrong sign at typ, slow and fast. Loop (schematic): released 33 ps short at typ, 3 GHz, locks with +1.1 ps of static error. Slow, 3 GHz: band 0 is only 10 ps short at the preset, so the 30 ps release is not reached (open)
   * - R3
     - vmon trips and the preset sat inside the window that the range rows were judged on, so slow 3 GHz never declares lock and fast 2 GHz fails while locked.
     - high
     - Window 1.2 to 1.9 V, preset 1.9 V, trips at 1.1 and 2.0 V, pump matched 1.1 to 2.0 V, 256-cycle lock timeout.
     - Line bench range and overlap over the window, using the simulated preset and trip levels; transistor loop at slow, 3 GHz.
     - line (schematic), window from simulated vref levels: 1.12 to 4.60 GHz at typ, 0.80 to 3.19 GHz at slow, 1.75 to 6.23 GHz at fast; smallest overlap 7.3, 5.6 and 7.5%
   * - R4
     - Varactor wells on vctrl and gates on the outputs stay in accumulation, giving about 1.1:1 of swing where the bands need 1.5:1.
     - high
     - Varactor coupled through cap_cmim and biased through rppd, vctrl on the other terminal, capacitance falling monotonically with vctrl.
     - Line bench tuning curves in every band at the three corners.
     - tuning curves at typ, slow and fast (schematic); delay falls monotonically with vctrl in every band; line gain 55 to 111 ps/V
   * - R5
     - The varactors put 0.4 to 0.8 pF on vctrl, so 1 pF of Cloop is really 1.4 to 1.8 pF and the bandwidth falls to 11 to 14 MHz.
     - high
     - Icp sized from all the capacitance on vctrl, measured by the line bench.
     - Line bench capacitance on vctrl; model bandwidth at 2 and 3 GHz; loop model agreement.
     - line (schematic): 665 fF on vctrl at typ, 611 fF at slow, 770 fF at fast; Icp 1.09 mA at typ with 1 pF of Cloop; model not built
   * - R6
     - S4 drives no next stage, so it is lighter and the t3 to t4 and t7 to t8 spacings come out up to 3.8 ps short.
     - high
     - Dummy stage input after S4, equal load on C0 and every stage output, sampler clock from a separate stage.
     - Line bench prints every spacing, at each corner and in the mismatch run.
     - line (schematic), eight spacings printed: worst error 1.25 ps typ, 1.45 ps slow, 0.73 ps fast; mismatch run fails in the line search (open)
   * - R7
     - Mixing single-pole edges 41.7 ps apart gives 3.6 to 4 ps of interval INL against a limit of 1.3 ps.
     - high
     - Band-limited tap-select outputs, degenerated cells.
     - Interpolator bench at typical without mismatch, both fill modes.
     - interp (schematic) at typ in CI: 0.91 ps interval INL mirrored, 0.84 ps in-order; monotonic in both
   * - R8
     - With an unreachable band forced, vmon drops lock, the search restores the forced band and this repeats with no failure flag.
     - medium
     - Four failed attempts set search_failed; with the band forced a vmon flag or a false lock does so at once.
     - Logic bench cases with an unreachable and a harmonic forced band.
     - Logic bench, unreachable (typ 3 GHz, band 5) and harmonic (slow 3 GHz, band 5) forced bands: search failed set 18 and 16 cycles after the write, no release over 300 cycles, a restart relocks
   * - R9
     - A phase write from 15 to 79 moves both muxes to antiphase taps while they carry current, so the sampling clock loses an edge.
     - medium
     - The applied code steps once per logic cycle and a mux changes selection one cycle after its last cell has left it.
     - Logic bench check of selects against cell states; interpolator transient of the 15 to 79 write.
     - Logic bench: the code moves one step a cycle and no mux switches while it carries a cell (walks and the 15 to 79 write, 64 steps and 4 boundary holds). Transistor transient of the 15 to 79 write (slew bench, typ, schematic): no lost or doubled edge, narrowest pulse 0.484 of a period
   * - R10
     - The 140 ns loop run ends before the logic's 32-cycle lock count, and CI added up to about 550 CPU minutes.
     - medium
     - Loop lock read from the waveforms; the logic flag judged by the logic bench; CPU budget per bench.
     - Each bench logs its CPU time; a whole signoff run timed on 8 cores.
     - cpu_s in every bench; loop 1074 CPU s at typ, line 392 to 484, interp 692 to 920, buffer 283 to 838, model 332 to 804 a run; the whole CI took 59 minutes on 8 cores (README)
   * - R11
     - The tuning budget was exactly 4.0:1 with no margin.
     - medium
     - 4.4:1 over the working window.
     - Line bench at slow (3 GHz end) and fast (2 GHz end).
     - line (schematic): 3.19 GHz reached at slow, 1.75 GHz at fast

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - S1
     - With CK driven from C0, the samplers clock together with t1 and sample it on its own edge, so probes and lock detection misread the taps.
     - high
     - CK is driven from rx beside C0 with the same load as C0, so the samplers clock on C0's edge.
     - Line bench C0 against CK skew; sampler decision offset at three corners.
     - line (schematic): CK lags C0 by 3.6 ps typ, 6.1 ps slow, 2.4 ps fast; samp decides 5.0, 6.9 and 3.6 ps before CK's crossing, so the sampling instant lies 0.8 to 1.4 ps before C0's edge
   * - S2
     - Warming after lock moves a line locked near 1.9 V out of the window, because rsil changes 1.65:1 over temperature and one band covers about 1.25:1.
     - high
     - While locked, the sequencer steps one band before vctrl reaches a trip, with the loop closed and no preset, and the phase disturbance is bounded.
     - Temperature ramps both ways in the model and the logic bench.
     - Logic bench temperature ramps both ways and a tracked frequency step (model plant): vmon up steps to the next shorter band and down to the next longer one while locked, with the loop closed and no preset; lock held, no trip
   * - S3
     - Window levels divided from vdda move 5% with the supply, so at 2.375 V the preset reads band 0 long and the search fails.
     - high
     - vref (npn13G2 bandgap) gives the preset and trip levels for cp and vmon.
     - vref bench at three corners; the line bench takes its window limits from the simulated levels.
     - vref (schematic): preset 1.901 to 1.912 V, trips 2.001 to 2.013 V and 1.101 to 1.106 V over the corners; line window taken from these levels
   * - S4
     - Receiver duty error moves the lock point, because inverted S4 rises as C0 falls, and 3 ps of it makes a 5.2 ps spacing error that no bench including rx would show.
     - high
     - The line bench drives the line through rx and sets vctrl by aligning inverted S4 with C0 as the PFD does; the buffer bench runs from rx.
     - Line and buffer benches with rx, at three corners and in the mismatch runs.
     - rx duty 49.999% at three corners, 49.90 to 50.26% over 4 mismatch samples; buffer duty 52.4% at typ (open); line mismatch run fails (open)
   * - S5
     - A lock-lost flag cleared on read clears within a cycle when the host leaves the address at the status register, so the host never sees the loss.
     - medium
     - The flag is cleared by writing one to its status bit.
     - Logic bench loss of lock with reg_addr held at the status register.
     - Logic bench: lock lost stays set under continuous reads at the status register, survives a write of 0 and a relock, clears on writing 1

Review of the first loop
------------------------

Reading the netlists and waveforms of the first loop's CI run found thirteen more cases (L1 to L13). Their fixes are designed and run on each block's own bench, but the top level with every fix merged finds no DC operating point at any corner (see doc/failures.md), so the design that CI runs still holds the first loop's line, samplers, tap select, interpolator, buffer, PFD and pump. A result below says which of the two it comes from. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - L1
     - Mismatch sample at typ, 3 GHz: stage means grow along the line until S4 stops switching; 15 of 16 line samples fail.
     - high
     - An offset loop on every line stage, both edges read, a lost clock fails the sample.
     - Line mismatch run, 16 samples, every band probed at the preset.
     - Offset loops on their own bench: typ line with a spacing error of 0.600 ps, duties 49.98 to 50.02%. Two of 16 samples run, 1.71 and 3.43 ps of spacing error; a sample costs about 10 CPU minutes. Not in the design yet (open)
   * - L2
     - The tap select's 2 pF coupling has not settled when the buffer and interpolator read (45.99% duty at slow, code 48).
     - high
     - Tap select DC coupled, every bench measures after five time constants of its slowest path.
     - Interpolator and buffer benches at three corners with their settling time.
     - DC-coupled tap select on its own bench: buffer duty 50.012% at typ (settle 4 ns); slow and fast chain runs find no operating point. Not in the design yet (open)
   * - L3
     - The interpolator bench replays recorded taps through ideal sources with an ideal vbn.
     - high
     - The line's own transistors drive the tap select, all 128 codes, settled.
     - Interpolator bench at three corners and in 10 mismatch samples.
     - Interp bench on the line's transistors at typ: 0.567 ps interval INL mirrored, 0.597 ps in-order, monotonic. Slow finds no operating point, fast not run, a mismatch sample estimated at 40 CPU minutes (open)
   * - L4
     - A select change that flips both bits passes through a wrong tap.
     - medium
     - Gray-coded selects.
     - Interpolator bench, INL per interval.
     - Gray selects in the decoder and both tap selects. In the design, the first loop's tap select decodes Gray on its switch gates: interval INL 0.91, 2.10 and 1.67 ps at typ, slow and fast in CI, against 0.95, 3.07 and 1.87 ps with the binary selects. On the DC-coupled tap select, intervals 1 and 5 still show -0.41 ps at w = 2 in both fills (cause not found)
   * - L5
     - An interval hump of 0.7 to 0.95 ps near w = 9 from a limiting undegenerated obuf pair.
     - medium
     - obuf's first pair degenerated.
     - Interpolator bench at typ, INL per interval.
     - Degenerated obuf on its own bench: delay change for the mid-interval amplitude dip 0.12 ps at typ against 0.25 ps before (0.20 and 0.08 ps at slow and fast). Not in the design yet
   * - L6
     - S4's duty jumps 0.74% in one stage; sampler input load follows the clock phase.
     - medium
     - Samplers behind resistor-loaded CML buffer pairs; offset loops hold each stage's duty.
     - Line bench, each tap's duty at three corners and in mismatch.
     - Buffered samplers on their own bench: decision 15.2 ps before CK's crossing at typ; duties 49.98 to 50.02% at typ. Not in the design yet
   * - L7
     - 24 to 31 MHz of bandwidth against 15 to 25 MHz, slow pump mirrors, a first-order model off by 40%.
     - high
     - Icp near 0.8 mA, faster mirrors, a model with the sampled PFD, pump poles, the line's slow part and measured C.
     - Model bandwidth at 2 and 3 GHz at three corners; loop bench 1% step against the model.
     - Model in the design (see the loop bandwidth rows in CI). New pump on its own bench: Icp 815 uA typ, 531 slow, 1211 fast, mirror time constants 429/619 ps at typ (1 GHz target missed). Loop step comparison not run on the merged tree (open)
   * - L8
     - Slow process, 2.375 V, -40 C: 16 of 16 releases with the wrong sign.
     - high
     - Reset in both latch halves, reset delay from the flops' own latch stages, faster arm and disarm.
     - pfdcp at three corners and at the crossings.
     - New PFD on its own bench: no sign error at typ, slow, fast and at all five crossings (reset pulse 61 ps at the bad crossing against 113 ps). Not in the design yet
   * - L9
     - The loop bench gives no figure at fast, 2 GHz or slow, starts at a clock peak and sets vctrl by .ic.
     - high
     - Start from the preset switch through the level shifters with the clock at its mean, release on a clk_logic edge.
     - Loop bench at typ, slow, fast and 2 GHz.
     - Loop bench with those starts, on the first loop's blocks: locked at typ, slow, fast and typ 2 GHz (static +1.71, +2.35, +0.96, +2.02 ps). On the merged tree no operating point. Not in the design yet (open)
   * - L10
     - Band 0 at slow 3 GHz keeps only 6% margin.
     - medium
     - Bands recentred for at least 8% at each end.
     - Line bench range rows with margins.
     - Worst ends 5.8% at slow 3 GHz and 9.25% at fast 2 GHz, which add to 15.05%, so no shift reaches 8% at both ends; about 1% more tuning range is needed (open)
   * - L11
     - Mismatch samples 2, 3 and 8: the bias operating point fails.
     - medium
     - Operating point fixed at its cause.
     - Every mismatch sample completes its operating point.
     - Cause found in the samplers' CMOS converter (mirror diodes at zero current), replaced. vref starts in 16 of 16 samples. Line samples start from the nominal operating point as a guess. Not in the design yet
   * - L12
     - Both fills keep the same states within a cell, so nothing shows what mirrored fill is for.
     - medium
     - Estimated wire loads of the array in the pi schematic.
     - Interpolator bench in both modes at three corners.
     - Wire loads on their own bench at typ: mirrored 0.567 ps, in-order 0.597 ps interval INL. Not in the design yet
   * - L13
     - CI took 41 minutes with every mismatch sample stopped early.
     - medium
     - 240 CPU minutes for CI, every bench's CPU printed.
     - A whole .ci/run timed, each bench's CPU in the README.
     - Whole CI time and each bench's CPU time in the README; mismatch samples still stop early (open)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - P1
     - At 2.375 V and -40 C a follower ahead of a sampler saturates its clock pair.
     - high
     - A resistor-loaded CML buffer pair ahead of each sampler.
     - samp bench at three corners and at 2.375 V, -40 C.
     - Buffered samplers on their own bench: largest Vbc 0.168 V (clock) and 0.288 V (data) at typ, 0.160 and 0.272 V at fast, 2.375 V, -40 C (with the samplers' earlier CMOS converter, before it was replaced). The cold crossings could not start vref from scratch. Not in the design yet
   * - P2
     - Offset loops with a 100 ns time constant need 430 ns to settle in every sample.
     - high
     - A fast state near 5 ns under reset or preset.
     - Line, interpolator and buffer samples print settling and CPU; model cold start holds the acquire time.
     - Model cold start in the design: 0.757 us at 3 GHz with 32 ns of reset and preset. Offset loops on their own bench settle in about 15 ns in mismatch samples, so a line sample costs about 10 CPU minutes. Not in the design yet
   * - P3
     - A selected mux pair loads its tap more than a deselected one.
     - medium
     - Always-on tap-select inputs, steered by cascodes.
     - Interpolator bench, steps at codes 16, 32, 80 and 96.
     - Always-on steered pairs on their own bench at typ: 2.64, 2.69, 2.64, 2.69 ps. Not in the design yet
   * - P4
     - A boundary step can put a cell on a mux that is switching.
     - medium
     - At a boundary the slew holds w = 0 one extra cycle.
     - Logic bench walks up, down and reversing at every boundary.
     - Logic bench: no failed check; a same-edge switch mutant fails 345 checks
   * - P5
     - A line warming after lock passes 1.9 V unseen.
     - medium
     - Window comparators near 1.85 and 1.25 V that request a band step.
     - vmon bench for the new levels; logic bench temperature ramps.
     - Logic bench ramps 27 to 125 C and 27 to -40 C: band steps in the right direction, lock held. Window comparators on their own bench: trips 1.8494 and 1.2505 V at typ, within 3 mV at slow and fast. Not in the design yet

Faults found in the design
--------------------------

A fault that a bench found in the design after the reviews is kept here with its fix. The story is in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - D1
     - Slow 3 GHz: band 0, 9 ps short at the preset, reads long because the samplers decide 11 ps before CK.
     - high
     - Master decides at C0's edge.
     - Probe bench.
     - Every corner keeps a band, slow 3 GHz band 0.
