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

## Loop

The PFD compares the rising edge of C0 (refp) with the rising edge of inverted S4 (fbp is S4's outn). UP raises vctrl and shortens the line, so a feedback edge that leads the reference (line short) gives DN. After en rises an arm flop holds both flops reset until the first falling feedback edge, so the first pair compared is a rising feedback edge and the reference edge after it. The reset pulse is 57 to 68 ps at the three corners.

The PFD's flops and reset gate use rhigh loads and tails, not the rsil tails of the bias convention, because rhigh's spread sets the reset delay against the gate's own speed over the corners. Its outputs sit 150 mV lower than other CML outputs (high near vdda - 0.15 V, 0.3 V swing), which the pump's input followers accept.

The pump's UP current comes from an hv PMOS mirror (5:11) and its DN current from a copy of the same source into a 1:1 npn mirror, so both paths settle alike. Icp is 11/5 of the unit tail, about 1.09 mA at typical. A 30 uA keep-alive holds both mirrors biased while the pump is off, and enb steals the switch tails. The loop capacitor is a 25 by 26 um cap_cmim (about 1 pF), and the preset is an hv PMOS and NMOS pair to v1p9.

Wire loads are estimated and added as capacitors in the SPICE levels, each labelled as an estimate.

## Tap select and fill

The phase code is 7 bits. code[6:4] is the interval k, which uses taps t(k+1) and t(k+2) (t9 is t1 of the next period), and code[3:0] is the weight w. Mux A carries the even tap of the pair and mux B the odd tap. w cells steer to the later tap of the pair and 16 - w to the earlier one, so code 0 is t1, code 16 is t2 and the weights run on across an interval boundary.

| select | value 0 | 1 | 2 | 3 |
| --- | --- | --- | --- | --- |
| sel_a (sela1 sela0) | t2 (S2) | t4 (S4) | t6 (S2 inverted) | t8 (S4 inverted) |
| sel_b (selb1 selb0) | t1 (S1) | t3 (S3) | t5 (S1 inverted) | t7 (S3 inverted) |

Bit 0 picks the stage and bit 1 the polarity. In tapsel, t1p/t1n to t4p/t4n are the outputs of S1 to S4.

cell[i] is the physical state of cell i: 1 puts its current in its right-hand input pair. Even cells have A on the left and B on the right, odd cells the reverse, so a cell that steers to B has cell[i] = 1 when i is even and 0 when i is odd. In mirrored fill the cells that steer to the later tap are the first w of the order 0, 15, 14, 1, 2, 13, 12, 3, 4, 11, 10, 5, 6, 9, 8, 7. In plain in-order fill they are cells 0 to w - 1.

The fill decoder is rtl/rawpi_fill.sv, whose cell output is the vector cells[15:0] because cell is a reserved word in SystemVerilog. `make table` runs it in Icarus over every code in both modes and writes build/rtl/fill_table.csv with the columns mode (0 mirrored, 1 in-order), code, sel_a, sel_b and cell0 to cell15.

## Logic rules not built yet

The control logic (rawpi_ctrl) is not written yet. Two rules from the second review of the plan are part of its description:

- While locked, the sequencer steps one band before vctrl reaches a trip level, with the loop closed and no preset, so that warming or cooling after lock never drops the clock. rsil moves about 1.65:1 from -40 to 125 C while one band covers about 1.25:1, so no starting band can hold lock over the temperature range without it. The phase disturbance of a band step must be bounded, and the model and the logic testbench must ramp temperature both ways.
- The lock-lost flag in the status register is cleared by writing one to its bit (status bit 1), not by a read, because the register port has no read strobe. A host that leaves reg_addr at 2 must still see the flag.
