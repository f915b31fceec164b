# ke12 cells

Every ke12 cell is one row of 4.08 um (12 met1 tracks of 0.34 um) on a 0.46 um site, so it is 1.5 times as tall as a sky130_fd_sc_hd cell of the same width. The extra height goes into wider pfets and a mid region between the nfet and pfet strips where poly contacts and li1 crossings sit without met1. Poly gates stand on site centres at a pitch of one site, and the diffusion contacts stand on site edges.

Sizes below are drawn widths with L = 0.15 um. Areas are the drawn outline, as `signoff run signoff/ke12.toml` reports them (figure CELL.area_um2), and the kit's are its LEF sizes.

## Sizes and area

| cell | transistors (W in um) | sites | area (um2) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| ke12_inv_1 | nfet 0.65, pfet 1.68 | 3 | 5.630 | sky130_fd_sc_hd__inv_1 | 3.754 | 1.50 |
| ke12_nor2b_1 | B_N inverter: nfet 0.65, pfet 1.26; NOR: nfets 0.65 (A, BI), series pfets 1.26 | 5 | 9.384 | sky130_fd_sc_hd__nor2b_1 | 6.256 | 1.50 |
| ke12_dff_1 | clock inverter and buffer: nfets 0.42, pfets 0.64; D inverter, transmission gates, feedback clocked inverters, MB and SB inverters: nfets 0.52, pfets 0.64; Q inverter and Q_N inverter (from Q): nfets 0.65, pfets 1.00 | 19 | 35.659 | sky130_fd_sc_hd__dfxbp_1 | 23.773 | 1.50 |
| ke12_dlytrim_1 | stage: 3 nfets 0.555, 3 pfets 1.10; trim inverters: nfet 0.42, pfet 0.42; weight 1: switch nfet 0.555 and pfet 1.10, capacitors nfet 0.42 and pfet 0.42; weight 2: two of weight 1 | 15 | 28.152 | sky130_fd_sc_hd__inv_2 (no kit cell has a trimmed delay) | 3.754 | 7.50 |
| ke12_pnor8en_1 | pull-downs A0 to A7 and clamp: nfets 0.99; load pfet 0.42; EN inverter: nfet 0.99, pfet 0.42 | 13 | 24.398 | sky130_fd_sc_hd__nor4b_1 (no kit cell has eight inputs) | 8.758 | 2.79 |
| ke12_tap_1 | none; one substrate tap and one nwell tap, two licons each | 1 | 1.877 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.50 |

The pfet of ke12_inv_1 is 2.58 times its nfet, from the on-currents of 1 um devices given in "NAND, NOR and Why NAND Wins", section "Why the NOR Is Slower to Rise" (475.6 and 183.3 uA). `scripts/study on_current` measures them with `benches/on_current.sp` at tt and 1.8 V: 476.9 and 183.0 uA, a ratio of 2.61, within 1% of the width ratio drawn.

ke12_nor2b_1 is Y = !A & B_N, drawn as an inverter on B_N (net BI) and a NOR of A and BI. Its gates run A, BI, B_N from left to right, so the pfet chain VPWR, BI, A, Y needs no contact on its middle node and BI rises on the right edge of the cell.

## Tap pitch

`keslice pitch` derives the tap pitch from the template's latch-up distance of 15 um (LU.2 and LU.3) and the tap cell's own geometry. Magic grows each tap diffusion by that distance to find the diffusion it covers, so the gap between the diffusions of two neighbouring taps may be twice the distance. With the tap diffusion 0.17 um wide, the pitch from tap origin to tap origin may be at most 30.17 um, and the largest whole number of sites under it is 65, or 29.90 um. A diffusion inside a logic cell is no farther from a tap than any other point of the gap, so the cells do not enter. `tests/views.rs` holds the pitch and a pitch one site longer, which fails, and `check_tap_pitch` is tried on either side of a 30.00 um gap.

OpenROAD's `tapcell` places its taps in a checkerboard, so each row gets a tap every two `-distance`, and without end caps the first tap of alternate rows lands `-distance` from the row start. The row-cell proof must therefore place taps with

```
tapcell -distance 14.95 -tapcell_master ke12_tap_1 -endcap_master ke12_tap_1
```

which puts ke12_tap_1 at both ends of every row and no two taps of one row more than 29.90 um apart. `tests/python/test_tapcell.py` runs this on a floor plan of ten rows, 129.72 um long, and holds every row's largest tap spacing to the pitch. At `-distance 29.9` the same floor plan has rows whose taps stand 59.8 um apart, and the test holds that case past the pitch.

## ke12_pnor8en_1

ke12_pnor8en_1 is a pseudo-NMOS ROM column, Y = EN & !(A0 | ... | A7). Its load is a pfet_01v8 whose gate is ENB, the inverse of EN made inside the cell, and an nfet clamp on ENB holds Y low while EN is low. The low level with EN and one input high is set by the ratio of the load to one pull-down, so the load is drawn at 0.42 um against 0.99 um pull-downs, about six times weaker in on-current (6.2 at tt, 5.8 at ss).

The figures below come from the schematic sizing run in ngspice before layout, one copy of the cell per input held high, at the two locked corners. Its decks were working files and are not kept. `benches/pnor8en_levels.sp` now measures the threshold of ke12_inv_1 (the input at which Y equals A on a DC sweep), the highest low level and the margin in one deck on the extracted cells, and `signoff sim signoff/ke12.toml pnor8en_levels` gave the same threshold, low level and margin to the digit shown (0.889 V, 64.6 mV and 0.158 V at tt, 0.834 V, 66.7 mV and 0.142 V at ss), because the extraction holds capacitance only. `tests/char.rs` holds the extracted low level and current to a hand calculation from the 2 um point of "Ratioed Logic: Pseudo-NMOS", section "The Low Level Is Set by a Ratio", scaled to a 0.99 um pull-down in its linear region: 60.6 mV and 75.7 uA estimated against 64.6 mV and 75.1 uA simulated.

| figure | tt, 1.8 V, 25 C | ss, 1.6 V, 100 C |
|---|---|---|
| highest low level over A0 to A7 | 64.6 mV | 66.7 mV |
| 10% of VDD | 180 mV | 160 mV |
| ke12_inv_1 switching threshold | 0.889 V | 0.834 V |
| margin (a quarter of the threshold less the low level) | 0.158 V | 0.142 V |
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

The sampler's balance depends on the stage's edges. With this stage `signoff sim signoff/ke12.toml dff_sampling` gives differences of +0.89, -0.68, -1.94 and -3.66 ps for codes 0 to 3 at tt (7.37% of the code-0 stage delay) and +11.28, +10.32, +9.31 and +8.36 ps at ss (15.5%). The flop was sized against the 0.42 um stage (10.5% at tt, 10.3% at ss), so dff_sampling_balance now misses at ss by 5.5 points and is left to a resizing of the flop.

## ke12_dff_1

ke12_dff_1 is a static master-slave flip-flop that samples on the rising CLK edge, with transmission gates into the master and slave and clocked-inverter feedback. Q is an inverter on SB, and Q_N an inverter on Q, so that the slave node SA carries no output load. CLK is inverted (CKN) and buffered again (CKP) inside the cell. It samples taps that alternate between rising and falling edges, so its two sampling instants must agree. The instant is the latest D edge before CLK at which Q still takes the new value.

### Layout

The cell is 19 sites wide (35.659 um2, the kit's dfxbp_1 times the 1.5 of the row heights) and holds three diffusion strips with one break site between each: the clock inverter and buffer, then one strip from the D inverter through the master, the MB inverter and the slave to the SB inverter, then the two output inverters. The nfet graph has six odd-degree nodes (VGND, CKN, CKP, SB, Q, Q_N), so three strips are the fewest. Every device of a strip has the strip's width, because a step in the diffusion cannot keep poly.7 from one gate and poly.4 from the next at one-site pitch. The widths are named constants at the top of `src/cells/dff.rs`, and the latch poly contacts stay in place while N_LATCH is at most 0.73 um and P_LATCH at most 0.96 um.

The clocks run on li1, CKN on a track just above the nfet drain straps and CKP just below the pfet straps, so each clock pad reaches its track on its own gate. In each latch the CKP halves of the transmission gate and the clocked inverter are one Z of poly, joined by a bar between the two gates, and the CKN halves take their own contacts. Because the tracks cross every column, the nfet and pfet drains of CKP, DN, MA, MB, SA and SB are joined by met1 risers, and MA, MB, SA and SB reach their gates over short met1 runs. CKN, Q and Q_N climb on li1 in columns with no gate beside them. No met1 stands within 0.69 um of a pin.

WIRING_PARAGRAPH

### Sampling balance

`benches/dff_sampling.sp` measures the instants with the datapath's edges. D is the tap of a ke12_dlytrim_1 stage at each trim code, driven by a stage and loaded by the next stage, the sampler and 2 fF of tap wire, as in dlytrim_balance. CLK is a ramp of the STOP driver's 20 to 80% slew, which the review put at about 90 ps for ke12_inv_4 into the 48 fF of the STOP line at ss. At tt we take 55 ps, the same figure scaled by the kit's inv_4 (mean of rise and fall transition into 48 fF at a 0.05 to 0.08 ns input, 98 ps at tt against 162 ps at ss). Each instant is found by 12 halvings of the input's time between a run that must pass and one that must fail, and is read between the 50% points of D and CLK in the last passing run. The stage delay is taken on the same line with CLK held low, as in dlytrim_balance. The row dff_sampling_balance holds the worst code's difference over the code-0 stage delay to a tenth.

The flop was sized on its extracted netlist at tt and ss together. Each point below is a scratch copy of the project with the four widths changed in the generator and the schematic, extracted by `signoff extract signoff/ke12.toml` and run by `signoff sim signoff/ke12.toml dff_sampling` at both corners. Differences are the rising-D instant less the falling-D instant, and the percentages are the worst code over the code-0 stage delay (54.8 to 55.1 ps at tt, 84.2 to 84.6 ps at ss). N_OUTPUT and P_OUTPUT stayed at 0.65 and 1.00 um.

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

Widening the latch pfets moves the difference up and widening the clock nfets moves it down, and every width moves it about twice as far at ss as at tt. The tt difference also spreads by about 6 ps over the four codes, because the tap's edges slow with the code, and no width of this topology narrows that spread. The best points (P, S, T, U) therefore leave about 10.3 to 10.8% at one corner or the other. Point S (N_CLOCK 0.70, P_CLOCK 0.64, N_LATCH 0.52, P_LATCH 0.66 um) is drawn, because it gives the smallest larger share. The 8% aim is not met, and the row misses 10% by half a point at both corners. Separate widths for the D inverter and the master switch would need a fourth strip and a break site, which the 19-site budget does not hold.

FINAL_FIGURES

### Against the kit

KIT_TABLE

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
