# ke12 cells

Every ke12 cell is one row of 4.08 um (12 met1 tracks of 0.34 um) on a 0.46 um site, so it is 1.5 times as tall as a sky130_fd_sc_hd cell of the same width. The extra height goes into wider pfets and a mid region between the nfet and pfet strips where poly contacts and li1 crossings sit without met1. Poly gates stand on site centres at a pitch of one site, and the diffusion contacts stand on site edges.

Sizes below are drawn widths with L = 0.15 um. Areas are the drawn outline, as `signoff run signoff/ke12.toml` reports them (figure CELL.area_um2), and the kit's are its LEF sizes.

## Sizes and area

| cell | transistors (W in um) | sites | area (um2) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| ke12_inv_1 | nfet 0.71, pfet 1.68 | 3 | 5.630 | sky130_fd_sc_hd__inv_1 | 3.754 | 1.50 |
| ke12_inv_4 | three fingers: nfets 0.76, pfets 1.82 | 5 | 9.384 | sky130_fd_sc_hd__inv_4 | 6.256 | 1.50 |
| ke12_buf_2 | input inverter: nfet 0.65, pfet 1.69; output inverter, two fingers: nfets 0.65, pfets 1.69 | 5 | 9.384 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.87 |
| ke12_nor2b_1 | B_N inverter: nfet 0.65, pfet 1.26; NOR: nfets 0.65 (A, BI), series pfets 1.26 | 5 | 9.384 | sky130_fd_sc_hd__nor2b_1 | 6.256 | 1.50 |
| ke12_dff_1 | clock inverter and buffer: nfets 0.73, pfets 0.76; D inverter, transmission gates, feedback clocked inverters, MB and SB inverters: nfets 0.52, pfets 0.64; Q inverter and Q_N inverter (from Q): nfets 0.65, pfets 1.00 | 19 | 35.659 | sky130_fd_sc_hd__dfxbp_1 | 23.773 | 1.50 |
| ke12_dlytrim_1 | stage: 3 nfets 0.555, 3 pfets 1.10; trim inverters: nfet 0.42, pfet 0.42; weight 1: switch nfet 0.555 and pfet 1.10, capacitors nfet 0.42 and pfet 0.42; weight 2: two of weight 1 | 15 | 28.152 | sky130_fd_sc_hd__inv_2 (no kit cell has a trimmed delay) | 3.754 | 7.50 |
| ke12_pnor8en_1 | pull-downs A0 to A7 and clamp: nfets 0.99; load pfet 0.42; EN inverter: nfet 0.99, pfet 0.42 | 13 | 24.398 | sky130_fd_sc_hd__nor4b_1 (no kit cell has eight inputs) | 8.758 | 2.79 |
| ke12_tap_1 | none; one substrate tap and one nwell tap, two licons each | 1 | 1.877 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.50 |

## Ratio sizing

The first pfet to nfet width ratio of the inverting cells comes from the on-currents of 1 um devices given in "NAND, NOR and Why NAND Wins", section "Why the NOR Is Slower to Rise" (475.6 and 183.3 uA, a ratio of 2.59). `scripts/study on_current` measures them with `benches/on_current.sp` at tt and 1.8 V and prints them beside the document's table: 476.9 and 183.0 uA, a ratio of 2.61. Each cell then had its widths trimmed against the extracted rise and fall delays at tt and ss together, because at the same widths the fall is relatively slower at ss_100C_1v60 than at tt.

| cell | first widths (nfet, pfet in um) | final widths | why it moved |
|---|---|---|---|
| ke12_inv_1 | 0.65, 1.68 (2.58) | 0.71, 1.68 (2.37) | at 0.65 the rise and fall at 0.05 ns and 5 fF were equal at tt and the fall 13.6% slower at ss; 0.70 gave +5.5% and -7.9%, 0.75 gave +10.1% and -2.9% (rise less fall over the mean, from `keslice char` of the extracted cell on scratch copies), and 0.71 splits the two corners |
| ke12_inv_4 | 0.70, 1.82 per finger (2.6) | 0.76, 1.82 (2.39) | at 0.70 the fall lagged by 14.3% at ss; 0.76 leaves the rise 7.2% slower at tt and the fall 6.9% slower at ss |
| ke12_buf_2 | 0.65, 1.69 (2.6) | unchanged | the fall is 6.0% slower at tt and 3.8% at ss |
| ke12_dlytrim_1 | 0.42, 1.08 (2.58) | stage and switches 0.555, 1.10 (1.98); trim inverters and capacitors 0.42 | 2.58 fell 7 to 10% slower than it rose on the schematic at tt, 2.14 balanced the extracted stage at tt and fell 13 to 18% slower at ss, and wider stage and switch strips at 1.98 centre the two corners (see below) |

ke12_inv_1 is 1.5 times the kit's inv_1 in area and faster at 0.05 ns and 5 fF: 46 and 43 ps against 63 and 45 ps at tt. The table of every cell against the kit, with the run that made it, is at the end of this note.

ke12_nor2b_1 is Y = !A & B_N, drawn as an inverter on B_N (net BI) and a NOR of A and BI. Its gates run A, BI, B_N from left to right, so the pfet chain VPWR, BI, A, Y needs no contact on its middle node and BI rises on the right edge of the cell.

## Tap pitch

`keslice pitch` derives the tap pitch from the template's latch-up distance of 15 um (LU.2 and LU.3) and the tap cell's own geometry. Magic grows each tap diffusion by that distance to find the diffusion it covers, so the gap between the diffusions of two neighbouring taps may be twice the distance. With the tap diffusion 0.17 um wide, the pitch from tap origin to tap origin may be at most 30.17 um, and the largest whole number of sites under it is 65, or 29.90 um. A diffusion inside a logic cell is no farther from a tap than any other point of the gap, so the cells do not enter. `tests/views.rs` holds the pitch and a pitch one site longer, which fails, and `check_tap_pitch` is tried on either side of a 30.00 um gap.

OpenROAD's `tapcell` places its taps in a checkerboard, so each row gets a tap every two `-distance`, and without end caps the first tap of alternate rows lands `-distance` from the row start. The row-cell proof must therefore place taps with

```
tapcell -distance 14.95 -tapcell_master ke12_tap_1 -endcap_master ke12_tap_1
```

which puts ke12_tap_1 at both ends of every row and no two taps of one row more than 29.90 um apart. `tests/python/test_tapcell.py` runs this on a floor plan of ten rows, 129.72 um long, and holds every row's largest tap spacing to the pitch. At `-distance 29.9` the same floor plan has rows whose taps stand 59.8 um apart, and the test holds that case past the pitch.

## ke12_inv_4 and ke12_buf_2

These are the drivers of the datapath. ke12_inv_4 (Y = !A) is the second stage of the STOP driver, which loads it with 18 flip-flop CLK pins and the STOP wire, about 48 fF. ke12_buf_2 (X = A) drives START, the trim bits and the enables.

### Layout

Both cells are 5 sites wide, which holds three gates. ke12_inv_4 is therefore three fingers and not four, because a fourth gate would take a sixth site (11.26 um2, 1.8 times the kit's inv_4). Its columns are VGND, Y, VGND, Y. The drains rise on columns 1 and 3 and join on an li1 bar on track 4. Every gate stands beside a drain riser, so the gates join on a poly bar and take one contact over column 0, where no li1 crosses the middle of the cell.

ke12_buf_2 has its input inverter on gate 0 and the two output fingers on gates 1 and 2, over the columns AI, VGND, X, VGND (AI is the inverted input). The input inverter has the width of one output finger, because a step in a strip cannot keep poly.7 from one gate and poly.4 from the next at one-site pitch (0.325 um needed between the gate edges, 0.31 um available). AI rises on site 0, crosses just above the nfet straps to a contact on gate 1, and a poly bar carries it on to gate 2. X rises right of its own column to keep clear of that contact. The A contact stands left of its gate, so that its poly keeps poly.2 from the AI contact diagonally below it.

| cell | pin | site | track |
|---|---|---|---|
| ke12_inv_4 | A | 0 | 4 |
| ke12_inv_4 | Y | 3 | 4 |
| ke12_buf_2 | A | 1 | 4 |
| ke12_buf_2 | X | 3 | 4 |

Neither cell has met1 apart from the rails. `python3 scripts/pin_access.py lef/*.lef` finds an access point for every pin, placed N and FS.

### Sizing

The pfets started at 2.6 times the nfets, from the on-current ratio above. In ke12_inv_4 the pfet is 1.82 um, the widest that keeps diff/tap.8 from the nwell edge at 1.80 um, so the first nfet was 0.70 um. Each point below was drawn, extracted by `signoff extract signoff/ke12.toml` and simulated in ngspice with a 50 ps (20 to 80%) ramp on A and a load of four times the cell's own A capacitance, measured as charge over swing in the same deck. The mismatch is rise less fall over their mean.

| cell | nfet, pfet (um) | tt rise, fall (ps) | tt mismatch | ss rise, fall (ps) | ss mismatch |
|---|---|---|---|---|---|
| ke12_inv_4 | 0.70, 1.82 | 70.3, 69.9 | +0.6% | 85.3, 98.5 | -14.3% |
| ke12_inv_4 | 0.77, 1.82 | 71.7, 66.1 | +8.2% | 87.1, 92.3 | -5.8% |
| ke12_inv_4 | 0.76, 1.82 (drawn) | 71.5, 66.6 | +7.2% | 86.9, 93.1 | -6.9% |
| ke12_buf_2 | 0.65, 1.69 (drawn) | 96.4, 102.4 | -6.0% | 133.9, 139.1 | -3.8% |

At 0.70 um the ke12_inv_4 fall lagged the rise by 14% at ss. The nfet was widened to 0.76 um (a ratio of 2.39), which splits the mismatch evenly between the corners. ke12_buf_2 keeps the ratio of 2.6. Each of its edges passes one nfet and one pfet stage, so a wider nfet would speed both edges alike.

### Against the kit

The figures below are read from the Liberty files of `./target/release/keslice char --lib build/lib`, characterised on the capacitance-only netlists before 474d65a, at 0.05 ns input transition and a load of four times each cell's own A capacitance, and the kit's from its own Liberty files in the same way. They agree with the sizing runs within 0.3 ps. Delays are rise and fall in ps.

| cell | A capacitance, tt (fF) | tt | ss | tt, 48 fF | ss, 48 fF |
|---|---|---|---|---|---|
| ke12_inv_4 | 10.68 | 71.5, 66.4 | 86.7, 92.9 | 76.8, 71.3 | 94.4, 101.1 |
| sky130_fd_sc_hd__inv_4 | 9.00 | 103.3, 57.8 | 154.3, 94.2 | 125.5, 68.2 | 189.7, 112.9 |
| ke12_buf_2 | 3.51 | 96.4, 102.2 | 133.8, 138.9 | 152.3, 159.1 | 206.5, 225.1 |
| sky130_fd_sc_hd__buf_2 | 1.73 | 108.1, 127.8 | 184.8, 236.4 | 245.6, 205.8 | 407.7, 379.8 |

ke12_buf_2 is faster than the kit's buf_2 on both edges at both corners. ke12_inv_4 rises much faster than the kit's inv_4, but its fall at tt is 8.6 ps slower, because the kit's inv_4 has pfets only 1.54 times its nfets and so a lighter load of its own inputs. At ss its fall is 1.3 ps faster. ke12_buf_2 is 1.87 times the kit's area, over the aim of 1.5, since its three gates need five sites.

`signoff run signoff/ke12.toml --only drc,abutment,lvs,pex,lef,original,logic` passed drc, abutment, lvs, pex, lef and original for both cells, and logic passed for them against their Verilog models. Logic stays open for the whole library on the tap_ties bench, as described under ke12_tap_1. With the Liberty of build/lib in a copy of the configuration, `--only liberty,arcs` passed (85 of 85 and 298 of 298 items).

## ke12_pnor8en_1

ke12_pnor8en_1 is a pseudo-NMOS ROM column, Y = EN & !(A0 | ... | A7). Its load is a pfet_01v8 whose gate is ENB, the inverse of EN made inside the cell, and an nfet clamp on ENB holds Y low while EN is low. The low level with EN and one input high is set by the ratio of the load to one pull-down, so the load is drawn at 0.42 um against 0.99 um pull-downs, about six times weaker in on-current (6.2 at tt, 5.8 at ss).

The figures below come from the schematic sizing run in ngspice before layout, one copy of the cell per input held high, at the two locked corners. Its decks were working files and are not kept. `benches/pnor8en_levels.sp` now measures the threshold of ke12_inv_1 (the input at which Y equals A on a DC sweep), the highest low level and the margin in one deck on the extracted cells, and `signoff sim signoff/ke12.toml pnor8en_levels` gave the same threshold, low level and margin to the digit shown (0.889 V, 64.6 mV and 0.158 V at tt, 0.834 V, 66.7 mV and 0.142 V at ss), because the extraction holds capacitance only. After ke12_inv_1's nfet was trimmed to 0.71 um, `signoff run signoff/ke12.toml` gave a threshold of 0.883 V and a margin of 0.156 V at tt, and 0.828 V and 0.140 V at ss. `tests/char.rs` holds the extracted low level and current to a hand calculation from the 2 um point of "Ratioed Logic: Pseudo-NMOS", section "The Low Level Is Set by a Ratio", scaled to a 0.99 um pull-down in its linear region: 60.6 mV and 75.7 uA estimated against 64.6 mV and 75.1 uA simulated.

| figure | tt, 1.8 V, 25 C | ss, 1.6 V, 100 C |
|---|---|---|
| highest low level over A0 to A7 | 64.6 mV | 66.7 mV |
| 10% of VDD | 180 mV | 160 mV |
| ke12_inv_1 switching threshold (0.65 um nfet) | 0.889 V | 0.834 V |
| margin (a quarter of the threshold less the low level) | 0.158 V | 0.142 V |
| threshold and margin with the 0.71 um nfet (`signoff run signoff/ke12.toml`) | 0.883 V, 0.156 V | 0.828 V, 0.140 V |
| supply current and power, EN and one input high | 75.1 uA, 135 uW | 47.3 uA, 75.7 uW |
| supply current, EN high and every input low | 33 pA | 157 pA |
| Y rise, 20% to 80%, into 10 fF after the last high input falls | 263 ps | 367 ps |

The slow rise is the price of the weak load, and the ROM read time of the datapath has not been measured yet.

The EN inverter sits at the left end with its pfet on its own strip, and the clamp and load share the last gate at the right end, where the load has a pfet strip of its own. Its drain comes down to the Y bus on li1 at the right edge, so the cell has no met1 apart from the rails and every pin has a met1 landing. ENB runs on li1 above the pull-down pads, which alternate between tracks 5 and 7, and drops to the clamp's poly contact left of the load. The site next to the load carries no gate, because a pull-down pad there would be too close to a wide load. The cell is 13 sites (24.398 um2 from `signoff run build/dev/pn.toml --only drc,abutment,lvs,pex,lef,original,logic`). The load width is one constant in `src/cells/pnor8en.rs`. With it and the schematic set to 1.31, 1.35 and 1.40 um, `signoff run --only drc,lvs` on a scratch copy passed.

The EN and A0 exchange in the generator is planted as a fault (`tests/faults/pnor8en_en_swapped_a0.patch`), and `signoff run signoff/ke12.toml` catches it in lvs. The wide-load fault (`tests/faults/pnor8en_wide_load.patch`) widens the load to 1.31 um in the generator and the schematic, the smallest 0.01 um step with a negative margin at tt (`signoff sim signoff/ke12.toml pnor8en_levels --corner tt_025C_1v80` on the extracted cell gave -0.0019 V at 1.31 um and 0.00013 V at 1.30 um), and `signoff run signoff/ke12.toml --only faults,spec` catches it in spec:pnor8en_low_margin.

## ke12_dlytrim_1

ke12_dlytrim_1 is an inverter (A to Y) of three fingers whose output can be loaded by two switched capacitors, weighted 1 and 2 and selected by T0 and T1. Each load is a complementary switch, with the inverted trim made inside the cell, into an nfet_01v8 capacitor to VGND paired with an equal pfet_01v8 capacitor to VPWR. An nfet switch alone passes a weak high, and an nfet gate capacitor alone loads a falling output more than a rising one, so both halves are paired to keep rise and fall together at every code. Weight 2 is two copies of weight 1, switch included, because doubling the capacitor alone gave a step of 1 ps for code 1 to 2 against 4 ps for code 0 to 1 in an early sizing run.

The stage pfets started at 2.58 times the nfets, the ratio of ke12_inv_1 from the on-current study, and were cut to 0.90 um (2.14 times), because at 2.58 the schematic fell slower than it rose by 7 to 10% at tt. That sizing balanced the extracted stage at tt but fell 13 to 18% slower than it rose at ss.

### Sizing

The stage and switch devices share one strip on each side, so the stage and the switches of both weights are sized together (N_WIDTH and P_WIDTH in `src/cells/dlytrim.rs`). The trim inverters and capacitors keep their own 0.42 um strips. The widths stand at 0.555 um for the nfets and 1.10 um for the pfets (1.98 times), for these reasons:

- A stronger stage narrows the gap between the tt and ss balance, because less of its delay comes from the fixed load of the sampler and the tap wire. Scaling the stage and switches by 1.3 to 1.4 cut the gap at code 0 from 13.6 to about 9.6 points.
- The trim loads make rise slower with the code at tt and fall slower with the code at ss. Wider switches shield less of the capacitors behind them and flatten that slope, whereas larger capacitors steepen it, so the capacitors stay at the smallest device.
- The ratio of 1.98 centres the remaining gap of about 14 points between the two corners. Both corners move by about 1.2 points for each 0.01 um of nfet width, so the sizing is held to 5 nm.

The balance was first probed by scaling the widths in the extracted netlist of the 15-site cell, and then swept on the redrawn cell. Each point below is a scratch copy of the project with the two widths changed in the generator and the schematic, built with `keslice cells --gds build/gds --lef build/lef`, extracted by `signoff extract signoff/ke12.toml` and run by `signoff sim signoff/ke12.toml dlytrim_balance` at both corners. Mismatch is given for codes 0 to 3, positive where the rise is slower. Point A was run in the worktree itself. In points E and I the schematic held 0.56 um while the layout held 0.555 and 0.565 um, and the figures come from the extracted layout. Point E was then drawn and rerun with a matching schematic, and gave the same figures.

| point | nfet | pfet | tt mismatch (%) | ss mismatch (%) | tt code-0 delay (ps) | tt step, range (ps) | ss step, range (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.550 | 1.10 | +2.74, +5.71, +6.30, +6.57 | -6.85, -6.30, -6.65, -7.57 | 49.2 | 7.04, 23.5 | 10.50, 35.5 |
| B | 0.570 | 1.10 | +4.44, +7.84, +8.62, +9.10 | -5.32, -4.20, -4.32, -5.02 | 48.6 | 6.91, 23.1 | 10.29, 34.8 |
| C | 0.600 | 1.15 | +5.15, +8.68, +9.51, +10.03 | -4.62, -3.24, -3.27, -3.91 | 47.3 | 6.68, 22.4 | 9.92, 33.7 |
| D | 0.500 | 1.00 | +3.12, +6.30, +7.04, +7.48 | -9.02, -8.61, -9.03, -9.93 | 51.3 | 7.38, 24.4 | 11.16, 37.5 |
| E | 0.555 | 1.10 | +3.17, +6.25, +6.89, +7.22 | -6.46, -5.76, -6.05, -6.91 | 49.1 | 7.01, 23.4 | 10.44, 35.3 |
| F | 0.560 | 1.12 | +2.92, +5.93, +6.52, +6.80 | -6.65, -6.03, -6.35, -7.25 | 48.7 | 6.95, 23.2 | 10.35, 35.1 |
| G | 0.550 | 1.08 | +3.43, +6.59, +7.27, +7.65 | -6.25, -5.49, -5.75, -6.56 | 49.4 | 7.07, 23.5 | 10.54, 35.6 |
| H | 0.560 | 1.11 | +3.26, +6.36, +7.00, +7.32 | -6.36, -5.63, -5.91, -6.76 | 48.8 | 6.96, 23.2 | 10.37, 35.1 |
| I | 0.565 | 1.12 | +3.34, +6.46, +7.10, +7.42 | -6.27, -5.51, -5.77, -6.62 | 48.6 | 6.92, 23.1 | 10.30, 34.9 |

Point E is drawn, since its worst code is the lowest at the larger of the two corners (7.22% at tt and 6.91% at ss, both at code 3). The 8% aim holds at every code at both corners, and the own row dlytrim_delay_code0 holds the code-0 delay at tt to 50 ps.

At ff (ff process, 1.95 V, -40 C, low res and cap, from `signoff sim` with that corner added to a copy of the configuration) the stage rises slower than it falls by 20.7, 25.5, 26.9 and 28.2% for codes 0 to 3, with a code-0 delay of 36.6 ps, a smallest step of 5.16 ps and a range of 17.0 ps. The wider nfets move ff further from balance than the 0.42 um stage, and no width of this topology holds all three corners, so ff is measured only.

### Layout

The cell is 15 sites wide. The load group (the trim inverters and the three capacitor gates) sits on the left, and the stage group (the weight 1 switch, the two weight 2 switch fingers and the three stage fingers) on the right, with one break site between them. Every row of the cell needs two strips, because each of the nfet and pfet graphs has four odd nodes (TB0, TB1, C0 and Y), so the eleven devices of a row take eleven gates, two strips and one break. Twelve sites would leave room for eight devices a row, and fourteen would need a stage of two fingers as wide as the switches, whose split gates then leave no room between the strips for a T and a TB contact on one gate. The cell therefore stays at 15 sites.

The pins stand at T0 on site 3, track 4, T1 on site 9, track 4, Y on site 11, track 3 and A on site 12, track 5. Six li1 lines cross the middle at a pitch of 0.34 um from 0.97 um (C0 and Y, T1, T0, TB1, TB0, C1). The stage group's nfet contacts stay below the lowest line and its pfet contacts above the C1 line, so that the wider devices leave room for the lines. The middle stage finger joins its Y drains on li1, since no line crosses its column, and the other drains that face each other across the middle are joined on met1. The met1 drain joins on either side of T1 (columns 8 and 9) and to the right of A (column 12) narrow to 0.18 um and step away from the pin over its track, so that a met1 landing on the pin (an mcon with its m1.4 and m1.5 pad) keeps 0.14 um from them.

### Balance

`benches/dlytrim_balance.sp` drives the stage by another ke12_dlytrim_1 at the same code and loads it as in the datapath: the next stage, the D input of a ke12_dff_1 with CLK held low, and 2 fF of tap wire (about 20 um of met1 and met2 for the run between rows and the branch to the sampler). One ngspice session runs the four codes. Figures are rise and fall delay in ps, then their mismatch in %, for T1 T0 = 00, 01, 10 and 11, from `signoff sim signoff/ke12.toml dlytrim_balance` on the drawn cell with the drawn sampler.

| run | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| schematic, tt | 35.7, 35.0, 2.05 | 41.9, 40.5, 3.42 | 48.2, 46.2, 4.13 | 54.4, 52.6, 3.37 |
| extracted cell, tt | 49.8, 48.3, 3.17 | 59.1, 55.5, 6.25 | 66.6, 62.1, 6.89 | 75.0, 69.8, 7.22 |
| extracted cell, ss | 70.2, 74.9, 6.46 | 82.8, 87.7, 5.76 | 92.8, 98.6, 6.05 | 104.2, 111.6, 6.91 |
| extracted cell, ff | 40.4, 32.8, 20.7 | 48.0, 37.1, 25.5 | 54.1, 41.3, 26.9 | 61.2, 46.1, 28.2 |

The code-0 delay is 49.1 ps at tt and 72.6 ps at ss, the smallest step 7.01 and 10.44 ps, and the range 23.4 and 35.3 ps. The 15-site cell before this sizing gave 54.4 ps at tt on its extracted netlist against 37.6 ps on its schematic in the same configuration, and the redrawn cell gives 49.1 against 35.4 ps, so the extracted penalty fell from 16.8 to 13.7 ps. The wiring capacitance of the cell fell only from 13.45 to 13.16 fF (2.44 to 2.35 fF on Y), so most of the penalty is the diffusion capacitance that the extraction adds and the schematic leaves out. The unused trim nodes float through their off switches, so they start near mid-rail in simulation.

The sampler's balance depends on the stage's edges. With the stated clock ramp of the first flop sweep, this stage gave differences of +0.89, -0.68, -1.94 and -3.66 ps for codes 0 to 3 at tt (7.37% of the code-0 stage delay) and +11.28, +10.32, +9.31 and +8.36 ps at ss (15.5%), against 10.5% and 10.3% with the 0.42 um stage. The flop was then sized again with this stage and CLK through ke12_inv_1 and ke12_inv_4 (see ke12_dff_1).

### Resistance

On the netlist extracted with resistance the stage took 59.90 ps at code 0 at tt, against 49.02 ps with capacitance only. `scripts/net_resistance.py` solves each net's resistor network from its port node (where the net's label lies, where a pin or rail is reached) to every transistor terminal on it. The pfet contacts of the three stage fingers stood on the upper 0.84 um of the 1.1 um diffusion, kept clear of the C1 line, which ends two columns before the fingers, and of the one nitride poly cut that covered every poly contact of the cell (licon.4 holds a diffusion licon 0.09 um from it), so each column had two licons and the lower part of each fet was fed through diffusion alone. The cut is now two boxes, one over the load and switch contacts and one over the A contact between the fingers' diffusions, and the fingers' pfet contacts take the whole diffusion, three licons a column. The table gives the stage fingers' terminals, in ohm, from the extracted netlists before (the cell of badb169) and after (this tree), each from `python3 scripts/net_resistance.py build/extracted/ke12_dlytrim_1.spice`.

| terminals of the stage fingers | before | after |
|---|---|---|
| gates, from A | 523 to 611 | 523 to 611 |
| pfet drains, from Y | 396 to 479 | 304 to 368 |
| pfet sources, from VPWR | 373 to 374 | 280 |
| nfet drains, from Y | 256 to 289 | 256 to 289 |
| nfet sources, from VGND | 262 | 262 |

Sign-off's deck of the balance bench, run by ngspice on the redrawn cell extracted by `signoff extract signoff/ke12.toml` in a scratch copy, gave a code-0 delay of 58.77 ps at tt (59.90 before) and 84.06 ps at ss (85.30), and mismatches of 4.47, 7.10, 7.52 and 7.82% for codes 0 to 3 at tt (5.69, 8.26, 8.77 and 8.97 before) and 5.97, 5.75, 6.24 and 7.14% at ss (5.23, 5.04, 5.44 and 6.43), so every code now holds the 8% aim at both corners. The own row dlytrim_delay_code0 (50 ps at tt) still misses. Each nfet column holds one licon in its 0.555 um; moving the drains' licon to the middle of the fet changed the mismatches by under 0.01 points and was not kept. What is left lies in the gates, contacted once on the bar between the diffusions, and in the supply and output paths, which were not redrawn.

## ke12_dff_1

ke12_dff_1 is a static master-slave flip-flop that samples on the rising CLK edge, with transmission gates into the master and slave and clocked-inverter feedback. Q is an inverter on SB, and Q_N an inverter on Q, so that the slave node SA carries no output load. CLK is inverted (CKN) and buffered again (CKP) inside the cell. It samples taps that alternate between rising and falling edges, so its two sampling instants must agree. The instant is the latest D edge before CLK at which Q still takes the new value.

### Layout

The cell is 19 sites wide (35.659 um2, the kit's dfxbp_1 times the 1.5 of the row heights) and holds three diffusion strips with one break site between each: the clock inverter and buffer, then one strip from the D inverter through the master, the MB inverter and the slave to the SB inverter, then the two output inverters. The nfet graph has six odd-degree nodes (VGND, CKN, CKP, SB, Q, Q_N), so three strips are the fewest. Every device of a strip has the strip's width, because a step in the diffusion cannot keep poly.7 from one gate and poly.4 from the next at one-site pitch. The widths are named constants at the top of `src/cells/dff.rs`, and the latch poly contacts stay in place while N_LATCH is at most 0.73 um and P_LATCH at most 0.96 um.

The clocks run on li1, CKN on a track just above the nfet drain straps and CKP just below the pfet straps, so each clock pad reaches its track on its own gate. In each latch the CKP halves of the transmission gate and the clocked inverter are one Z of poly, joined by a bar between the two gates, and the CKN halves take their own contacts. Because the tracks cross every column, the nfet and pfet drains of CKP, DN, MA, MB, SA and SB are joined by met1 risers, and MA, MB, SA and SB reach their gates over short met1 runs. CKN, Q and Q_N climb on li1 in columns with no gate beside them. No met1 stands within 0.69 um of a pin.

The extracted wiring is 15.91 fF (`signoff run signoff/ke12.toml`, figure ke12_dff_1.wiring_fF), against 21.1 fF for the 27-site layout and 13.38 fF for the kit's dfxbp_1 extracted by `signoff extract signoff/ke12.toml sky130_fd_sc_hd__dfxbp_1`. By net, summing the extracted capacitors on each, CKN carries 3.01 fF, CKP 2.56 fF, SA 1.46 fF and SB 1.81 fF, so the goals of 5 fF on the two clocks and 1.2 fF each on SA and SB are missed as well. About 4.9 fF lies between supply nets and is set by the cell's area, and about 5 fF is field poly, most of it in gates that cross the 2.4 um between the strips. Each drain net also needs a riser of about 3 um. The wiring goal stands on the pending list.

### Sampling balance

The sampling bench measures the instants with the datapath's edges. It was the deck `benches/dff_sampling.sp` for the sweeps below and is now `keslice sampling`, described at the end of this section. D is the tap of a ke12_dlytrim_1 stage at each trim code, driven by a stage and loaded by the next stage, the sampler and 2 fF of tap wire, as in dlytrim_balance. CLK comes from STOP, a 50 ps ramp, through ke12_inv_1 and ke12_inv_4 loaded as the STOP line: the deck's five samplers, 13 more CLK pins of 2.67 fF (the typical Liberty's figure for the drawn flop) and 9 fF of wire, about 18 CLK pins and 52 fF in all. Each instant is found by halving the input's time between a run that must pass and one that must fail, and is read between the 50% points of D and CLK in the last passing run. The stage delay is taken on the same line with STOP held low, as in dlytrim_balance. The sweeps below took the difference of the rising-D and falling-D instants; the row dff_sampling_balance now holds the largest spread of four instants a code, with both prior states, to a tenth of the code-0 stage delay (see Prior state).

The flop was sized on its extracted netlist at tt and ss together, twice. Each point below is a scratch copy of the project with the four widths changed in the generator and the schematic, extracted by `signoff extract signoff/ke12.toml` and run by `signoff sim signoff/ke12.toml dff_sampling` at both corners. Differences are the rising-D instant less the falling-D instant, and the percentages are the worst code over the code-0 stage delay. N_OUTPUT and P_OUTPUT stayed at 0.65 and 1.00 um.

The first sweep was run before ke12_inv_4 existed and before the stage's resizing, with CLK a stated ramp of the STOP driver's slew (90 ps from 20 to 80% at ss, and 55 ps at tt, the ss figure scaled by the kit's inv_4 ratio of tt to ss slew into 48 fF) and the 0.42 um stage (code-0 delay 54.8 to 55.1 ps at tt, 84.2 to 84.6 ps at ss).

| point | N_CLOCK | P_CLOCK | N_LATCH | P_LATCH | tt, codes 0 to 3 (ps) | tt worst (%) | ss, codes 0 to 3 (ps) | ss worst (%) |
|---|---|---|---|---|---|---|---|---|
| A | 0.420 | 0.640 | 0.520 | 0.640 | +5.4, +3.6, +1.9, -0.2 | 9.9 | +22.8, +21.2, +20.1, +19.0 | 27.0 |
| B | 0.630 | 0.960 | 0.520 | 0.640 | -10.2, -12.8, -14.4, -16.9 | 30.8 | -9.5, -10.9, -11.9, -13.6 | 16.1 |
| C | 0.420 | 0.640 | 0.520 | 0.960 | +35.1, +33.7, +33.0, +32.1 | 62.8 | +70.3, +71.1, +71.7, +72.6 | 84.6 |
| D | 0.420 | 0.640 | 0.730 | 0.640 | -12.1, -15.1, -17.4, -20.3 | 36.4 | -6.7, -9.9, -12.6, -14.5 | 17.0 |
| E | 0.630 | 0.960 | 0.730 | 0.960 | +2.6, +0.3, -1.6, -3.6 | 6.3 | +13.6, +11.4, +9.9, +8.4 | 15.6 |
| I | 0.420 | 0.800 | 0.520 | 0.640 | +0.6, -1.4, -3.2, -5.1 | 9.3 | +15.0, +13.2, +12.3, +10.9 | 17.7 |
| J | 0.420 | 0.900 | 0.520 | 0.640 | -1.3, -3.4, -4.9, -7.2 | 13.2 | +12.1, +10.3, +9.3, +7.9 | 14.3 |
| K | 0.630 | 0.640 | 0.520 | 0.640 | -0.9, -3.3, -4.9, -7.0 | 12.8 | +6.7, +4.9, +4.0, +2.8 | 8.0 |
| L | 0.730 | 0.640 | 0.520 | 0.640 | -2.7, -5.0, -6.9, -8.9 | 16.2 | +3.0, +1.2, +0.6, -0.8 | 3.6 |
| M | 0.730 | 0.800 | 0.520 | 0.640 | -8.8, -11.6, -13.0, -15.3 | 27.9 | -7.1, -9.4, -10.0, -11.5 | 13.6 |
| N | 0.730 | 0.640 | 0.520 | 0.680 | +2.3, -0.3, -1.9, -3.2 | 5.9 | +11.8, +10.3, +9.7, +8.8 | 14.0 |
| O | 0.730 | 0.640 | 0.520 | 0.700 | +4.8, +2.2, +1.5, -0.7 | 8.7 | +15.7, +14.6, +14.0, +13.1 | 18.5 |
| P | 0.680 | 0.640 | 0.520 | 0.660 | +0.8, -1.4, -3.1, -5.4 | 9.8 | +9.1, +7.6, +7.0, +5.7 | 10.7 |
| Q | 0.730 | 0.600 | 0.520 | 0.640 | -0.4, -2.8, -4.6, -7.0 | 12.8 | +6.9, +5.1, +4.5, +2.9 | 8.2 |
| S | 0.700 | 0.640 | 0.520 | 0.660 | +0.6, -1.8, -3.5, -5.8 | 10.5 | +8.7, +6.8, +6.4, +5.1 | 10.3 |
| T | 0.680 | 0.640 | 0.520 | 0.655 | +0.2, -2.2, -3.8, -6.0 | 10.8 | +8.1, +6.4, +5.8, +4.5 | 9.6 |
| U | 0.680 | 0.620 | 0.520 | 0.650 | +0.6, -1.8, -3.4, -5.8 | 10.5 | +8.7, +7.0, +6.2, +5.1 | 10.3 |
| W | 0.680 | 0.640 | 0.500 | 0.640 | +0.0, -2.4, -3.8, -6.1 | 11.2 | +8.3, +7.0, +6.4, +5.3 | 9.8 |

Widening the latch pfets moves the difference up and widening the clock nfets moves it down, and every width moves it about twice as far at ss as at tt. The tt difference also spreads by about 6 ps over the four codes, because the tap's edges slow with the code, and no width of this topology narrows that spread. The best points of that sweep (P, S, T, U) left about 10.3 to 10.8% at one corner or the other.

The second sweep has CLK through ke12_inv_1 and ke12_inv_4 and the resized stage (code-0 delay 49.5 to 49.6 ps at tt, 72.7 to 72.9 ps at ss). The sharper clock edge moved every point up by about 7 ps at tt and 12 ps at ss, and the faster stage shrank the allowance of a tenth to about 5 and 7 ps.

| point | N_CLOCK | P_CLOCK | N_LATCH | P_LATCH | tt, codes 0 to 3 (ps) | tt worst (%) | ss, codes 0 to 3 (ps) | ss worst (%) |
|---|---|---|---|---|---|---|---|---|
| Y1 | 0.700 | 0.640 | 0.520 | 0.660 | +7.5, +6.2, +4.4, +2.8 | 15.1 | +20.3, +19.6, +18.4, +17.8 | 27.9 |
| Y2 | 0.730 | 0.640 | 0.560 | 0.640 | +0.5, -1.3, -2.8, -4.7 | 9.4 | +9.4, +7.9, +6.7, +5.4 | 12.8 |
| Y3 | 0.730 | 0.800 | 0.520 | 0.640 | -1.2, -3.7, -4.8, -6.1 | 12.3 | +5.6, +4.7, +3.4, +2.1 | 7.6 |
| Y4 | 0.730 | 0.640 | 0.520 | 0.620 | +1.9, -0.5, -1.9, -3.9 | 7.8 | +10.2, +9.3, +8.2, +6.9 | 14.0 |
| Z1 | 0.730 | 0.800 | 0.520 | 0.650 | +0.2, -1.7, -3.2, -4.8 | 9.7 | +7.7, +6.9, +5.8, +4.6 | 10.6 |
| Z3 | 0.730 | 0.720 | 0.520 | 0.640 | +1.4, -1.1, -2.3, -4.3 | 8.6 | +9.6, +8.7, +7.5, +6.1 | 13.2 |
| Z4 | 0.730 | 0.760 | 0.520 | 0.640 | +0.1, -2.4, -3.6, -5.0 | 10.2 | +7.4, +6.5, +5.4, +4.0 | 10.2 |
| Z5 | 0.730 | 0.740 | 0.520 | 0.640 | +0.8, -1.3, -3.0, -4.3 | 8.6 | +8.7, +7.5, +6.5, +5.2 | 12.0 |

Point Z4 (N_CLOCK 0.73, P_CLOCK 0.76, N_LATCH 0.52, P_LATCH 0.64 um) is drawn, because it gives the smallest larger share, 10.2% at both corners. N_CLOCK stands at the largest width that keeps the latch poly contacts in place. The 8% aim is not met, and the row misses 10% by about 0.2 points at both corners. Separate widths for the D inverter and the master switch would need a fourth strip and a break site, which the 19-site budget does not hold.

The second sweep loaded the STOP line with CLK pins of 2.51 fF, the figure of the flop before it. The drawn flop's pin is 2.67 fF, and with the bench corrected to it, `signoff sim signoff/ke12.toml dff_sampling` on the extracted cell gives differences of -0.2, -1.7, -3.1 and -4.9 ps for codes 0 to 3 at tt and +8.2, +6.8, +6.0 and +4.9 ps at ss, so the worst codes are 9.85% of the 49.5 ps stage at tt and 11.21% of the 72.7 ps stage at ss. The row passes at tt, misses at ss and stands on the pending list. The flop was not swept again with the corrected load.

The deck ran every code and edge in one ngspice session at a 20 ps largest step. On the netlists extracted with resistance it took 15 to 20 minutes a corner, and halving its step moved the worst difference by more than the flop was short of its row. `keslice sampling`, which sign-off now runs as the command bench dff_sampling, keeps the circuit and the instant's definition and changes how it is searched:

- Each trim code, D edge and held value is an ngspice session of its own, in a pool of one session a core.
- The flop comes from `$SIGNOFF_NETLIST`. The stage, ke12_inv_1 and ke12_inv_4 only make the edges and come from `build/extracted`, which `signoff extract signoff/ke12.toml` writes in the build's characterisation stage.
- The 13 further CLK pins of the STOP line take their capacitance from the Liberty being built (`build/lib`), not a number in the deck.
- Each search is bracketed from 60 ps before the Liberty's setup of that D edge at 0.1 ns transitions to 180 ps after it, moved to the input source's time with the line delay from the session's stage run. Both ends must pass and fail as they must, and 11 halvings give 0.12 ps.
- The largest step is 10 ps. `tests/sampling.rs` runs code 0 at tt at 5 ps, a rising D with the old value held and a falling D with the new one, so that each edge and each prior state is halved once, and no instant may move by 0.25 ps from sign-off's run of the bench in the same `make check`. With all four halved in the CI run of ff0f603 these two moved most (0.203 and 0.209 ps).

### Prior state

In the converter a sampler's slave holds the previous conversion's bit when STOP comes, and the flop leans toward the value it holds (Design review of the keslice plan, R25). Each search therefore runs twice, with every slave of the deck holding the value that D leaves (old) and the value that D brings (new). Every run starts from an operating point in which the line has rested with the input at its first level, CLK is low, each master follows its D, and each slave is set by `.ic` on every node of its two storage nets (an extraction with resistance splits each net into several nodes, and setting one of them left the latch on the other side). This is the state that a conversion far back leaves, and it replaces the storing STOP pulse of the earlier bench, whose settling moved the instants (pulses of 0.4, 1.0 and 1.5 ns gave 66.86, 68.21 and 68.68 ps at ss for a falling D at code 0). The deciding STOP edge comes 0.6 ns into the run, and every run checks that the flop under test starts with the value that its search names and that the input's edge lies after the run's start.

dff_sampling_balance is now the largest spread of a code's four instants (D rising and falling, each holding the old and the new value) over the code-0 stage delay. `keslice sampling` also prints each instant and each edge's lean, the instant holding the new value less the instant holding the old.

The figures below are from sign-off's run of `keslice sampling` (the bench dff_sampling) in the 6-core CI run of ff0f603, with six workers a corner, on the flop extracted with resistance and the redrawn ke12_dlytrim_1 (see its Resistance section). Instants are ps before CLK's 50% point.

| corner | code | rising D, old | rising D, new | falling D, old | falling D, new | spread | stage delay |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 47.07 | 38.56 | 42.41 | 24.99 | 22.08 | 58.75 |
| tt_025C_1v80 | 1 | 51.27 | 42.60 | 49.09 | 31.38 | 19.88 | 68.66 |
| tt_025C_1v80 | 2 | 54.00 | 45.22 | 53.47 | 35.65 | 18.35 | 76.82 |
| tt_025C_1v80 | 3 | 57.09 | 48.14 | 58.67 | 40.76 | 17.92 | 86.08 |
| ss_100C_1v60 | 0 | 77.32 | 62.24 | 57.91 | 29.80 | 47.52 | 83.72 |
| ss_100C_1v60 | 1 | 85.32 | 69.94 | 67.64 | 39.11 | 46.21 | 97.44 |
| ss_100C_1v60 | 2 | 90.28 | 74.63 | 73.80 | 45.10 | 45.18 | 108.20 |
| ss_100C_1v60 | 3 | 96.34 | 80.49 | 81.28 | 52.18 | 44.15 | 118.12 |

dff_sampling_balance is 37.58% at tt (22.08 ps over 58.75 ps) and 56.76% at ss (47.52 ps over 83.72 ps). Without the lean the old-value instants alone differ by 4.7 ps at tt and 19.4 ps at ss at code 0. The same bench on the cell of badb169, before the stage was redrawn, gave 38.34% and 57.51%; with the storing pulse of the earlier bench the rising-D and falling-D instants differed by 0.2 and 11.5 ps at code 0, because the pulse's recent history moved the falling-D instant by 5.8 ps at tt and 10.3 ps at ss.

The drawn flop leans by 8.5 to 8.9 ps for a rising D and 17.4 to 17.9 ps for a falling one at tt, and by 15.1 to 15.8 and 28.1 to 29.1 ps at ss, always toward the value it holds, so it misses the row by a wide margin at both corners. Its slave switch joins the master's MB node, which the master's own hold loop reads, to the slave's storage node as CLK rises, and the charge on that node pulls MB and through the hold loop MA toward the slave's value while the master is still resolving.

The bench's lean is held against a second simulation in `tests/sampling.rs`: the same flop inside the flipped one of three stacked slice blocks extracted with resistance (upright, flipped, upright, with a stage before and after), at code 0 and tt for a falling D. Holding the new value moved the instant by -17.34 ps there and by -17.42 ps on the bench's cells, the figure of sign-off's run in the same `make check` (the 2-core CI run of 3f7c1b7, as in the 6-core run of ff0f603; -17.48 and -17.56 ps on the cell of badb169). The test allows half the bench's figure between the two, since the blocks carry their own wiring where the bench states its loads; a swapped state would change the sign and miss by twice the figure.

### Topologies on the schematic

Each point below is the sampling bench at trim code 0, with the flop under test a schematic netlist (no wiring) and the line's cells extracted with resistance, at tt and ss, four searches a corner (a scratch test that calls `keslice sampling`'s search on the schematic file; the scratch test and the variant files were not committed). Point A is `cells/ke12_dff_1.spice` as committed, and the others change only what the table names. The stage delay is 58.0 to 58.6 ps at tt and 81.5 to 83.0 ps at ss. The output inverters stay at 0.65 and 1.00 um.

| point | topology | N_CLOCK, P_CLOCK, N_LATCH, P_LATCH (um) | tt: rise old, rise new, fall old, fall new (ps) | tt spread (%) | ss: rise old, rise new, fall old, fall new (ps) | ss spread (%) |
|---|---|---|---|---|---|---|
| A | slave switch from MB, as drawn | 0.73, 0.76, 0.52, 0.64 | 32.7, 28.0, 30.5, 18.8 | 24.0 | 51.4, 43.0, 40.1, 21.1 | 36.8 |
| B | slave switch from a second inverter of MA | 0.73, 0.76, 0.52, 0.64 | 43.4, 45.5, 40.5, 42.2 | 8.5 | 66.4, 69.0, 54.0, 57.2 | 18.2 |
| C | clocked-inverter slave input from MA | 0.73, 0.76, 0.52, 0.64 | 41.9, 44.1, 39.2, 40.3 | 8.5 | 64.2, 67.0, 52.1, 54.4 | 18.0 |
| C1 | as C | 0.73, 0.76, 0.52, 0.56 | 40.0, 42.3, 46.6, 47.5 | 13.0 | 61.3, 64.2, 64.5, 66.4 | 6.2 |
| C2 | as C | 0.73, 0.76, 0.52, 0.48 | 38.0, 40.3, 54.4, 55.0 | 29.6 | 58.2, 61.1, 76.7, 78.0 | 24.3 |
| C3 | as C | 0.73, 0.76, 0.64, 0.64 | 36.1, 38.7, 43.6, 44.3 | 14.0 | 54.2, 57.6, 58.2, 59.8 | 6.7 |
| C4 | as C | 0.73, 0.96, 0.52, 0.64 | 40.0, 42.2, 39.6, 40.4 | 4.6 | 61.5, 64.1, 53.2, 54.8 | 13.3 |
| C5 | as C | 0.73, 0.96, 0.52, 0.60 | 39.1, 41.4, 42.8, 43.7 | 7.8 | 60.1, 62.7, 58.7, 60.2 | 4.9 |

On the schematic the drawn topology (A) leans by 4.7 ps (rising D) and 11.7 ps (falling D) at tt, and the extracted cell leans 1.5 to 1.8 times as far. A second inverter of MA feeding the slave switch (B) or a clocked-inverter slave input from MA (C) cuts the lean to 1 to 3 ps at both corners, and what is left is the old difference between the rising and the falling D, which the widths move about 1.6 times as far at ss as at tt (P_LATCH from 0.64 to 0.56 um moved it by -9.3 ps at tt and -15.3 ps at ss, P_CLOCK from 0.76 to 0.96 um by -2.3 and -3.7 ps). Point C5 spreads 7.8% at tt and 4.9% at ss. The clocked-inverter input has 14 gates in three strips, one more than the drawn flop, so it needs a 20th site, which would widen both slice blocks, or the Q_N climb moved onto its own drain column to stay in 19; it is not drawn yet, and with its wiring the extracted cell will need its own sweep.

### Against the kit

The table is printed by `python3 scripts/compare_kit.py` from the Liberty files committed at 2fd3c66, characterised on the capacitance-only netlists, and the kit's sky130_fd_sc_hd Liberty files of the same corners (`libs.ref/sky130_fd_sc_hd/lib` under `$PDK_ROOT/sky130A`). Every figure is read at a 0.05 ns clock and data transition (20 to 80%) and 5 fF on Q and Q_N, interpolated between table points, so the clock-to-Q figures of both cells are taken alike. The kit's least pulse widths come from its min_pulse_width tables and ours from the attributes. Energy per cycle is CLK's rise and fall when Q holds, and adds D's edge, Q's and Q_N's entries and the 5 fF load's CV2 when Q toggles. The kit's internal power holds negative entries at small loads, so its cycle energies are only as good as its tables.

| figure | ke12_dff_1, tt_025C_1v80 | dfxbp_1, tt_025C_1v80 | ke12_dff_1, ss_100C_1v60 | dfxbp_1, ss_100C_1v60 |
|---|---|---|---|---|
| area (um2) | 35.659 | 23.773 | 35.659 | 23.773 |
| clock to Q rising (ps) | 277.9 | 331.5 | 405.4 | 668.7 |
| clock to Q falling (ps) | 305.1 | 320.6 | 451.9 | 614.8 |
| setup, D rising (ps) | 51.4 | 56.9 | 84.0 | 128.4 |
| setup, D falling (ps) | 66.0 | 111.5 | 96.3 | 266.0 |
| hold, D rising (ps) | -41.2 | -32.7 | -65.7 | -70.5 |
| hold, D falling (ps) | -39.5 | -50.6 | -50.8 | -98.7 |
| least CLK high pulse (ps) | 167.7 | 229.0 | 176.5 | 450.7 |
| least CLK low pulse (ps) | 190.3 | 258.3 | 256.0 | 514.0 |
| energy of a cycle with Q held (fJ) | 50.6 | 39.8 | 40.3 | 31.4 |
| energy of a cycle with D and Q toggling, mean of both senses (fJ) | 115.1 | 73.9 | 93.3 | 53.2 |

The redrawn flop is 1.5 times the kit's area, as the row heights allow, and is faster from clock to Q at both corners (278 and 305 ps at tt against 332 and 321 ps). Its setup times for a rising and a falling D lie 14.6 ps apart at this transition, where the kit's lie 54.6 ps apart at tt and 137.6 ps at ss. It costs more energy: 51 fJ a cycle with Q held against 40 fJ, and 115 fJ with Q toggling against 74 fJ.

## ke12_tap_1

ke12_tap_1 ties the nwell to VPWR through an n+ tap and the substrate to VGND through a p+ tap. Each tap carries two licons under an li1 strap 0.17 um wide that runs into the li1 rail, and one mcon joins that rail to the met1 rail above. The cell has no logic, so sign-off takes the bench `tap_ties` in place of logic and arcs.

The C-only extraction holds no resistance on these paths (`build/extracted/ke12_tap_1.spice` has one capacitor), so `keslice taps` computes them from the GDS. It adds the rail's mcons over the strap in parallel, the strap in squares from the centre of the licon pair to the rail's centre line, and the licons on the tap in parallel. Every value comes from the nominal variant of the extract section in the kit's `sky130A.tech`. The licons sit on the tap itself, so no tap diffusion lies in series and none is counted.

The figures below are from `./target/release/keslice taps build/gds/ke12_tap_1.gds`, in ohm.

| path | mcon | li1 strap (4.06 squares) | licons | total |
|---|---|---|---|---|
| VPWR to the nwell tap | 9.30 | 51.95 | 92.50 | 153.75 |
| VGND to the substrate tap | 9.30 | 51.95 | 292.50 | 353.75 |

We hold each path under a tenth of its own well's resistance over the 15 um latch-up distance (LU.2 and LU.3), because the tap and not its contacts must set the well potential. The nwell is 2.47 um tall in each row and shared by two rows, which at 950 ohm per square gives about 2.9 kohm over 15 um. The substrate between two nwells is 3.6 um wide at 4400 ohm per square, about 18 kohm. The rows are `tap_vpwr_nwell` and `tap_vgnd_substrate` in `signoff/ke12.toml`. The licons dominate the substrate path, since a p+ contact is 585 ohm against 185 ohm on n+.

`signoff run signoff/ke12.toml --only spec -v` does not judge the two rows yet. It runs the command at both corners despite `no_corners` and refuses its figures, because the command never reads `$SIGNOFF_NETLIST`.

## Every cell against the kit

The tables are printed by `python3 scripts/compare_kit.py --cells` from the Liberty files committed at 2fd3c66, characterised on the capacitance-only netlists, and the kit's sky130_fd_sc_hd Liberty files of the same corners, each at a 0.05 ns input transition (20 to 80%) and a load of 5 fF, interpolated between table points. Each cell is set beside the kit's nearest (sky130_fd_sc_hd__inv_2 for ke12_dlytrim_1, since the kit has no trimmed stage, and sky130_fd_sc_hd__nor4b_1 for ke12_pnor8en_1, since it has no eight-input gate). Figures are ours, then the kit's. The delay of ke12_dlytrim_1 is its unconditional arc, the slowest trim code, and energy is the mean of the rise and fall internal energy of the arc.

At tt_025C_1v80:

| ke12 cell | kit cell | arc | area (um2) | delay rise (ps) | delay fall (ps) | slew rise (ps) | slew fall (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| ke12_inv_1 | inv_1 | A to Y | 5.630 / 3.754 | 46.2 / 63.4 | 43.3 / 44.8 | 36.9 / 51.8 | 29.4 / 30.6 | 4.0 / 2.8 |
| ke12_inv_4 | inv_4 | A to Y | 9.384 / 6.256 | 31.0 / 45.7 | 29.1 / 27.3 | 22.7 / 25.8 | 17.7 / 16.5 | 9.8 / 8.0 |
| ke12_buf_2 | buf_2 | A to X | 9.384 / 5.005 | 79.5 / 101.3 | 84.3 / 123.0 | 23.9 / 37.4 | 22.5 / 29.4 | 21.0 / 13.2 |
| ke12_nor2b_1 | nor2b_1 | A to Y | 9.384 / 6.256 | 87.3 / 133.3 | 46.4 / 48.5 | 94.7 / 123.2 | 31.7 / 34.0 | 4.3 / 5.4 |
| ke12_dlytrim_1 | inv_2 | A to Y | 28.152 / 3.754 | 53.6 / 49.9 | 46.7 / 32.7 | 49.3 / 32.3 | 37.3 / 20.2 | 30.2 / 3.9 |
| ke12_pnor8en_1 | nor4b_1 | A0 to Y | 24.398 / 8.758 | 151.2 / 351.2 | 47.6 / 52.7 | 232.8 / 327.9 | 40.5 / 42.1 | 8.6 / 10.1 |
| ke12_dff_1 | dfxbp_1 | CLK to Q | 35.659 / 23.773 | 277.9 / 331.5 | 305.1 / 320.6 | 84.6 / 64.1 | 55.6 / 41.7 | 14.2 / 8.0 |

At ss_100C_1v60:

| ke12 cell | kit cell | arc | area (um2) | delay rise (ps) | delay fall (ps) | slew rise (ps) | slew fall (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| ke12_inv_1 | inv_1 | A to Y | 5.630 / 3.754 | 55.5 / 87.7 | 59.4 / 72.5 | 45.0 / 78.7 | 41.6 / 55.0 | 3.5 / 2.6 |
| ke12_inv_4 | inv_4 | A to Y | 9.384 / 6.256 | 37.8 / 62.1 | 40.6 / 44.5 | 24.7 / 38.2 | 20.9 / 21.6 | 8.4 / 7.3 |
| ke12_buf_2 | buf_2 | A to X | 9.384 / 5.005 | 111.4 / 174.2 | 112.9 / 227.9 | 33.5 / 62.9 | 33.2 / 54.8 | 16.6 / 11.2 |
| ke12_nor2b_1 | nor2b_1 | A to Y | 9.384 / 6.256 | 112.2 / 216.9 | 63.9 / 79.5 | 126.1 / 207.1 | 46.3 / 62.0 | 3.6 / 4.6 |
| ke12_dlytrim_1 | inv_2 | A to Y | 28.152 / 3.754 | 63.7 / 69.0 | 65.2 / 52.6 | 60.9 / 49.5 | 55.6 / 29.7 | 24.8 / 3.6 |
| ke12_pnor8en_1 | nor4b_1 | A0 to Y | 24.398 / 8.758 | 219.8 / 617.9 | 65.4 / 86.6 | 335.0 / 570.3 | 61.0 / 79.1 | 7.4 / 8.5 |
| ke12_dff_1 | dfxbp_1 | CLK to Q | 35.659 / 23.773 | 405.4 / 668.7 | 451.9 / 614.8 | 110.4 / 105.8 | 82.3 / 75.1 | 13.1 / 3.7 |

`doc/characterisation.md` sets the same tables from the Liberty characterised on the netlists with resistance beside these. Every ke12 cell is 1.5 times the kit's area or less, apart from ke12_buf_2 (1.87) and the two cells that the kit has no match for. The logic cells are faster than the kit's at this point, most of all at ss, because the 12-track row holds wider pfets, and several spend more energy for the same reason. ke12_dlytrim_1 is slower and far larger than a plain inverter, since it carries its trim loads.

## Pseudo-NMOS reference sweep

`scripts/study pseudo_nmos_sweep` runs `benches/pseudo_nmos_sweep.sp`: a 2 um nfet_01v8 with its input high against an always-on pfet_01v8 of six widths, at tt and 1.8 V in one ngspice session. It gates nothing and is set beside the table of "Ratioed Logic: Pseudo-NMOS", section "The Low Level Is Set by a Ratio".

| pfet width | low level, this study | low level, document | static current, this study | static current, document |
|---|---|---|---|---|
| 0.42 um | 29.9 mV | 30 mV | 75.6 uA | 75.7 uA |
| 0.5 um | 36.2 mV | 36 mV | 90.9 uA | 91.1 uA |
| 0.75 um | 56.2 mV | 57 mV | 139.0 uA | 139.3 uA |
| 1 um | 73.8 mV | 74 mV | 180.1 uA | 180.5 uA |
| 1.5 um | 114.3 mV | 115 mV | 270.5 uA | 270.9 uA |
| 2 um | 156.4 mV | 158 mV | 358.0 uA | 358.5 uA |
