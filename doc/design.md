# Rawpi design notes

Rawpi is the receive-side clock of a die-to-die lane. The forwarded clock enters an npn13G2 CML receiver, a conditioning stage C0 squares it, and four identical CML delay stages S1 to S4 are held at half a period by a first-order delay-locked loop. The stage outputs and their inverses are the eight taps t1 to t8. A tap select hands two adjacent taps to a sixteen-cell current-steering interpolator, and a CML buffer drives the sampling clock to the samplers' load. Two CML dividers, a CML-to-CMOS converter and a kit flip-flop divide-by-8 make the logic clock at fin/32.

## Cells and ports

Every analog leaf is an xschem schematic in xschem/, netlisted to build/xschem/CELL.spice. Port order is the order of the pins below, supplies last. Controls marked "vdda level" are full-swing CMOS between vss and vdda, made by ls from the 1.2 V logic.

| cell | ports | notes |
| --- | --- | --- |
| vref | iref vbg v2p0 v1p9 v1p1 vdda vss | npn13G2 bandgap; vbg near 1.2 V, window levels 2.0, 1.9 and 1.1 V |
| rbias | vbg vbn vdda vss | half-stage replica, load drop held at 300 mV, drives every tail base |
| rx | inp inn outp outn auxp auxn vbn vdda vss | 100 ohm termination, AC coupling, main output to C0 and CK, aux output to the dividers |
| dstage | inp inn outp outn vctrl band0 band1 band2 vbn vdda vss | C0, S1 to S4, CK and the dummy after S4; band bits vdda level |
| efb | inp inn outp outn vbn vdda vss | the emitter-follower input pair that tapsel and pfd put on a line node, used alone as their dummy |
| pfd | refp refn fbp fbn upp upn dnp dnn en vbn vdda vss | en vdda level, high runs |
| cp | upp upn dnp dnn vctrl preset presetb en enb v1p9 vbn vdda vss | loop capacitor inside; controls vdda level |
| vmon | vctrl v2p0 v1p1 hi lo vbn vdda vddl vss | hi and lo are 1.2 V CMOS |
| samp | dp dn ckp ckn q vbn vdda vddl vss | q is 1.2 V CMOS |
| tapsel | t1p t1n t2p t2n t3p t3n t4p t4n sela0 sela1 selb0 selb1 ap an bp bn vbn vdda vss | selects vdda level |
| pi | ap an bp bn cell0 ... cell15 outp outn vbn vdda vss | cell bits vdda level |
| obuf | inp inn outp outn vbn vdda vss | drives the samplers' load |
| div2 | inp inn outp outn vbn vdda vss | CML toggle flip-flop |
| c2c | inp inn out vbn vdda vddl vss | 1.2 V output |
| div8 | in out rst_n vddl vss | three sg13g2_dfrbp_1 |
| ls | in out outb vddl vdda vss | 1.2 V in, vdda-level out |

The levels above the leaves are hand-written SPICE in spice/: line.spice (C0, S1 to S4, the dummy stage, CK, the samplers, the tap select and the dummy loads), loop.spice (rx, line, pfd, cp, vmon, vref, rbias) and rawpi.spice (the loop with the interpolator, buffer, dividers and level shifters).

## Bias

vref makes vbg from the chip's 100 uA iref. rbias compares a half-stage replica's load drop with 300 mV taken from vbg across a ratio of rsil resistors, and drives vbn through an emitter follower. Every tail in every CML block is an npn13G2 with its base on vbn and an rsil emitter resistor. The unit tail is npn13G2 Nx=1 with rsil w=1u l=27u (about 200 ohm), which carries about 0.5 mA with 100 mV across the resistor at vbn near 0.95 V. Other currents are multiples of the unit (m or a scaled resistor), so every current, Icp included, follows the replica's current, which moves as 1/R of rsil.

The tail works with 0.3 V across it (transistor plus emitter resistor). A gate has at most two stacked pairs and one emitter-follower shift ahead of its lower pair, which keeps every gate working at 2.375 V and -40 C.

## Levels

- Line signals (C0, S1 to S4, CK) swing 300 mV single-ended, from vdda down. Other CML blocks use 250 to 400 mV.
- vctrl rises for shorter delay. The working window is 1.2 to 1.9 V, the preset is 1.9 V, and vmon trips at 1.1 and 2.0 V. All three levels come from vref, so they hold at every supply.
- Band 0 is the shortest delay and band 7 the longest.

## Line loads

C0 and every stage output carry the same load: one dstage input, two efb inputs and one samp data input. On C0 these are S1, the PFD reference input (an efb in pfd), an efb standing for the tap-select input and a dummy sampler. On S1 to S3 they are the next stage, the tap-select input, an efb standing for the PFD input and the sampler. On S4 they are a dummy dstage, the tap-select input, the PFD feedback input (S4 inverted) and the sampler.

The sampler clock comes from CK, a dstage driven by rx beside C0, so that the samplers clock on C0's edge and not on t1's. CK drives the clock inputs of the four samplers and the dummy. The line testbench reports the skew between C0 and CK.

The efb input is the same in every cell that has one: two npn13G2 Nx=1 followers with collectors at vdda, each with a unit tail.

## Samplers

Each sampler is a CML master-slave flop clocked by CK, with emitter-follower shifts on the clock and a CML-to-CMOS converter to 1.2 V. A probe reads a band short only when all four samplers see their tap low at C0's rising edge, so the decision must fall at that edge and not at CK's crossing. The master's tail carries 0.28 mA into 1.15 kohm loads, its track switch is two units, and the clock followers carry 0.27 mA. The master therefore keeps tracking close to CK's crossing, and the decision falls about CK's skew ahead of it, just before C0's edge.

The samp bench (benches/samp.py) walks a data edge through the clock edge in 1 ps steps and reads where the decision flips. Rising and falling data flip at the same skew.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| decision against CK's crossing | -5.0 ps | -6.9 ps | -3.6 ps |
| C0 to CK skew (line bench) | 3.6 ps | 6.1 ps | 2.4 ps |
| sampling instant against C0's edge | -1.4 ps | -0.8 ps | -1.2 ps |
| clock to q | 0.64 ns | 0.94 ns | 0.47 ns |
| power of one sampler | 3.0 mW | 2.0 mW | 4.4 mW |

The decision, clock-to-q and power figures come from samp bench runs at each corner (signoff sim on commit 8e9c4df) and the skew from the line bench in the clean-clone CI run of commit e6cddd5, all on the schematics. CI does not run the samp bench, because no row reads it. Because the instant lies just before C0's edge, a band whose delay at the preset is within about 1 ps of half a period reads long, and the search keeps the next shorter band, which the band overlap lets lock.

## Loop

The PFD compares the rising edge of C0 (refp) with the rising edge of inverted S4 (fbp is S4's outn). UP raises vctrl and shortens the line, so a feedback edge that leads the reference (line short) gives DN. After en rises an arm flop holds both flops reset until the first falling feedback edge, so the first pair compared is a rising feedback edge and the reference edge after it. The reset pulse is 57 to 68 ps at the three corners.

The PFD's flops and reset gate use rhigh loads and tails, not the rsil tails of the bias convention, because rhigh's spread sets the reset delay against the gate's own speed over the corners. Its outputs sit 150 mV lower than other CML outputs (high near vdda - 0.15 V, 0.3 V swing), which the pump's input followers accept.

The pump's UP current comes from an hv PMOS mirror (5:11) and its DN current from a copy of the same source into a 1:1 npn mirror, so both paths settle alike. Icp is 11/5 of the unit tail, about 1.09 mA at typical. A 30 uA keep-alive holds both mirrors biased while the pump is off, and enb steals the switch tails. The loop capacitor is a 25 by 26 um cap_cmim (about 1 pF), and the preset is an hv PMOS and NMOS pair to v1p9.

Wire loads are estimated and added as capacitors in the SPICE levels, each labelled as an estimate.

## Tap select and fill

The phase code is 7 bits. code[6:4] is the interval k, which uses taps t(k+1) and t(k+2) (t9 is t1 of the next period), and code[3:0] is the weight w. Mux A carries the even tap of the pair and mux B the odd tap. w cells steer to the later tap of the pair and 16 - w to the earlier one, so code 0 is t1, code 16 is t2 and the weights run on across an interval boundary.

The selects are Gray coded, so a step to the next interval changes one select bit of one mux and never passes through a wrong tap. The fill table holds sel_a and sel_b as the integer value of their two bits.

| select | 00 (0) | 01 (1) | 11 (3) | 10 (2) |
| --- | --- | --- | --- | --- |
| sel_a (sela1 sela0) | t2 (S2) | t4 (S4) | t6 (S2 inverted) | t8 (S4 inverted) |
| sel_b (selb1 selb0) | t1 (S1) | t3 (S3) | t5 (S1 inverted) | t7 (S3 inverted) |

Per interval k (code[6:4]):

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sel_a | 0 | 0 | 1 | 1 | 3 | 3 | 2 | 2 |
| sel_b | 0 | 1 | 1 | 3 | 3 | 2 | 2 | 0 |

In tapsel, t1p/t1n to t4p/t4n are the outputs of S1 to S4.

cell[i] is the physical state of cell i: 1 puts its current in its right-hand input pair. Even cells have A on the left and B on the right, odd cells the reverse, so a cell that steers to B has cell[i] = 1 when i is even and 0 when i is odd. In mirrored fill the cells that steer to the later tap are the first w of the order 0, 15, 14, 1, 2, 13, 12, 3, 4, 11, 10, 5, 6, 9, 8, 7. In plain in-order fill they are cells 0 to w - 1.

The fill decoder is rtl/rawpi_fill.sv, whose cell output is the vector cells[15:0] because cell is a reserved word in SystemVerilog. `make table` runs it in Icarus over every code in both modes and writes build/rtl/fill_table.csv with the columns mode (0 mirrored, 1 in-order), code, sel_a, sel_b and cell0 to cell15.

## Phase-domain model

The model (rawpi/model/) describes the loop between two compares as an exact linear state model, sampled once a reference cycle at the PFD. Its states are vctrl, the voltage behind the varactor bias network, and the two mirror poles of each pump path. The line's delay follows vctrl through its fast gain and, with share 1 - r, through the slow part behind tau_slow. The standing current of the PFD and pump at zero skew sets the static offset, and the measured charge against skew (2, 5 and 12 ps) replaces a linear Icp where it is given. The bandwidth is the first -3 dB crossing of H = P/(1 + P).

The model bench (benches/model.py) measures every input at the corner from the transistor netlists and shares nothing with another bench:

- the line in the band that the sequencer's search picks, swept down the window for the lock point and its static gain, with AC runs of vctrl's admittance at the lock point and both window ends (C, the share behind the bias network, r and tau_slow);
- the PFD and pump at the lock vctrl, as a zero-skew run and two skew staircases read against it, then the pump's static currents over 1.1 to 2.0 V;
- the tap select, interpolator and buffer on testbench taps, for the step table of codes 0 to 15 and their slews;
- .noise of the receiver, a line stage, the tap select with the interpolator, the buffer and the pump at their bias points (option klu=0, because KLU breaks .noise).

Random jitter is an estimate. Each block's output noise density is divided by its simulated slew squared, folded into 0 to fin/2 because the timing is sampled once a period, shaped by the loop (the line and receiver by 1/(1 + P), the pump by its transfer to vctrl), and integrated over 100 kHz to 1.5 GHz. The transient runs are noiseless, so no jitter is read from them. `make noise` draws the phase noise by source from a typical 3 GHz run (doc/phase_noise.png).

Cold start runs the sequencer's timing on the plant with the lock band's measured curve: reset and preset long enough for the offset loops' fast acquisition (25 ns, in whole logic cycles), three search steps of 8 waits and 4 samples (four when the search ends at band 0), release, the 32-cycle lock count and settling to 1.5 ps.

The same package gives the logic testbench its plant (rawpi/model/plant.py), with band tables for typ, slow and fast generated from line and model bench runs by tools/band_tables.py.

## Control logic

rawpi_ctrl runs on clk_logic (fin/32). It is split into rawpi_sync (two-flop synchronisers), rawpi_seq (search, lock, tracking, failure), rawpi_slew (code slew and mux selects) and rawpi_fill (decoder). Every flop has an asynchronous active-low reset, and rst_n is released through two flops.

| port | dir | width | meaning |
| --- | --- | --- | --- |
| clk | in | 1 | clk_logic, fin/32 |
| rst_n | in | 1 | asynchronous reset, low active |
| samp[4:1] | in | 4 | t1 to t4 from the samplers, synchronised inside |
| vmon_hi, vmon_lo | in | 1 each | trips, vctrl above 2.0 V or below 1.1 V |
| vmon_up, vmon_down | in | 1 each | window requests, vctrl above about 1.85 V or below about 1.25 V |
| reg_addr, reg_wdata, reg_we | in | 2, 8, 1 | register port, synchronous to clk |
| reg_rdata | out | 8 | register at reg_addr as it stood at the last edge |
| band[2:0] | out | 3 | band in use |
| preset | out | 1 | vctrl to the preset, pump off, offset and duty loops in their fast state |
| cp_en | out | 1 | pump and PFD enabled |
| sel_a[1:0], sel_b[1:0] | out | 2 each | Gray tap selects |
| cells[15:0] | out | 16 | cell states |
| locked | out | 1 | lock declared |

| address | name | access | bits |
| --- | --- | --- | --- |
| 0 | phase | rw | [6:0] phase code |
| 1 | control | rw | [0] fill mode (0 mirrored, 1 in-order), [1] band force, [4:2] forced band, [5] restart search (reads 0) |
| 2 | status | r, w1c | [0] locked, [1] lock lost (sticky, cleared by writing 1), [2] search failed, [5:3] band in use |
| 3 | none | r | reads 0 |

A write to control that sets bit 5, or that changes the force bit or (with force set) the forced band, restarts the sequencer one cycle after the write. A restart clears search failed and the attempt count and does not set lock lost. No flag clears on a read, so a host that leaves reg_addr at 2 still sees lock lost until it writes 1 to it.

### Sequence

- Reset: preset high, cp_en low, band 0, code 0, selects t2 and t1.
- Search (preset high): a binary search over band bits 2, 1 and 0. Each step sets the band, waits 8 cycles and counts the synchronised samples of the next 4 cycles. A sample is short only when t1 to t4 are all low, and a step reads short with 3 or 4 short samples (a 2 to 2 tie reads long). A search that ends at band 0 probes band 0 in a fourth step, and a long reading there sets search failed.
- Release: preset low and cp_en high on one edge, in the band found.
- Lock wait: lock is declared after 32 consecutive samples with t1 to t3 low and no trip flag. Without lock 256 cycles after the release, or with t2 high in 4 consecutive samples (harmonic lock), the attempt has failed and a new search starts. The fourth failed attempt in a row sets search failed.
- Band tracking, in the lock wait and in lock: vmon_up for 8 consecutive cycles steps to band - 1 and vmon_down for 8 cycles to band + 1, with the loop closed and no preset. The lock and window counts start again after each step, the lock timeout does not.
- Locked: t1 to t3 not all low in 4 consecutive samples, or a trip flag in 32 consecutive cycles, drops locked, sets lock lost and starts a new search.
- Forced band: the search is replaced by 8 cycles at the preset in the forced band, then the release, with no tracking. A trip flag in 4 consecutive cycles, or t2 high in 4 consecutive samples, sets search failed at once.
- Parked (search failed): preset high, cp_en low, locked low, band held, until a restart or reset.

Band tracking also runs in the lock wait, which the plan gave to lock alone. The samplers decide about 1 ps before C0's edge (Samplers, above), so a probe reads a band short only when its delay at the preset lies at least that far below half a period, and the loop then locks below the preset. A tap edge inside the samplers' metastable window can still read either way, and the temperature can move while the lock wait runs. Either can leave a lock point above the preset, and with the step in the lock wait such a release steps one band shorter and locks inside the window.

The probe bench (benches/probe.py) runs the search on transistors. It holds the whole top level as a probe does (preset high, pump off, code 0, the samplers' load) in each band that rawpi_ctrl's search asks for, simulates 10 ns, and reads the four samplers and the line's delay over the last 3 ns. rawpi_ctrl runs in Icarus on those readings (rawpi/search.py) until it releases or fails. Its rows at 2 and 3 GHz require that the search chooses a band whenever band 0 is short at the preset, and that the chosen band's delay at the preset is at most half a period.

### Code slew and mux switching

The applied code steps one code a cycle toward the phase register, the shorter way round. Each cycle the slew decodes the next code ahead. If a mux that the next code wants on another tap carries no cell now, it switches and the code holds for that cycle. Otherwise the code steps, which is allowed only when every mux that the next code loads already has its tap. A mux carries no cell exactly when w = 0 and it holds the later tap of the pair, so only the idle mux at a boundary ever switches, and a switch never shares an edge with the step that emptied the mux or with the step that loads it. Walking up through code 16 gives 15, 16, 16 (B from t1 to t3), 17. A write of 15 to 79 takes 68 cycles (64 steps and 4 boundary holds). `make slew` runs rawpi_ctrl in Icarus over that write and writes the sequence to build/rtl/slew_15_79.csv.

### Logic testbench

The logic bench (benches/logic.py, no corners) builds rawpi_ctrl in Icarus and runs the cocotb cases of tests/logic/ in one simulator process. Around the plant, each logic cycle the phase-domain plant (rawpi/model/plant.py) runs 32 reference cycles with the band, preset and cp_en that the logic drives, and its samplers and vmon flags are driven back. The bench prints failed checks, cases run and outputs left unknown after reset. The cases cover the search rule of the first design review (R1), band edges (R3), forced unreachable and harmonic bands (R8), the code slew and reversals at every boundary (R9, P4), lock lost held under reads (S5), temperature ramps both ways through a band step (S2, P5), cold starts at 2 and 3 GHz on each corner's band table, loss of lock and relock, and inputs out of range where the search must fail.
