# Slice placement

One slice of the TDC holds one delay stage, its sampler, its one-hot detector and a well tap in a single 4.08 um row. The slices are stacked, and alternate rows are mirrored about the x axis so that neighbours share a rail. `keslice slice` places both variants of the slice (upright and flipped) at once, so that they have exactly the same width, and routes the nets that leave the row to vertical met2 channels. The placement is written as a solver-neutral model, solved by `solver/solve.py` in OR-Tools CP-SAT, and checked by keslice before anything uses it.

| cell | role in slice i | width (sites) | pins used (site, track in the upright cell) |
|---|---|---|---|
| ke12_dlytrim_1 | stage i | 15 | A (12, 5), Y (11, 3), T0 (3, 4), T1 (9, 4) |
| ke12_dff_1 | sampler of tap i | 19 | CLK (1, 5), D (4, 5), Q (15, 6) |
| ke12_nor2b_1 | one-hot bit i | 5 | A (1, 4), B_N (3, 4), Y (0, 6) |
| ke12_tap_1 | well tap | 1 | none |

Widths and pin places are read from the generators. The cells add up to 40 sites (18.40 um), well inside one tap pitch of 29.90 um.

## Nets

The stage's output (the tap) goes to the sampler's D in its own row and up to the next stage's A in the row above. The sampler's Q goes to its own detector's B_N and down to the A of the detector in the row below, so that bit i is Q(i) and not Q(i+1). Each row therefore carries eight nets, each on one horizontal met1 segment:

| net | joins |
|---|---|
| tap | dlytrim Y, dff D, the row's tap channel |
| tap_in | the tap channel of the row below, dlytrim A |
| stop | the STOP line, dff CLK |
| t0, t1 | the T0 and T1 lines, dlytrim T0 and T1 |
| q | dff Q, nor2b B_N, the row's Q channel |
| q_in | the Q channel of the row above, nor2b A |
| out | nor2b Y, the row's output channel, which goes to the ROM on met3 |

STOP, T0 and T1 are straight met2 lines through every row, so they have one site each for the whole stack.

## Model

The model is in `keslice-model-1`, with every value an integer. Positions are in sites and tracks, lengths in nm.

| variable | range | meaning |
|---|---|---|
| `width` | 1 to 80 | slice width in sites, one variable for every row |
| `rR.cell.KEY` | 0 to 80 | site of each cell in row R |
| `rR.pin.KEY.PIN` | 0 to 80 | site of each pin used (cell site plus the pin's offset) |
| `rR.channel.tap`, `.q`, `.out` | 0 to 79 | met2 channel site of each net that leaves the row |
| `channel.stop`, `.t0`, `.t1` | 0 to 79 | the shared met2 lines |
| `rR.track.NET` | 1 to 10 | met1 track of each net's segment, counted from the row's lower edge |
| `rR.span.NET.AB` | 0 to 80 | distance in sites between two points of a net (abs) |
| `rR.stub.KEY.PIN` | 0 to 12 | met2 stub in tracks from a pin to its segment (abs) |
| `rR.length.tap`, `rR.length.stop` | | tap net and STOP branch of row R in nm |
| `wire` | | total wire of every row in nm |

Row R is upright when R is even. A pin on track k of its cell sits on track k in an upright row and on track 11 - k in a flipped one.

The constraints are:

- every cell inside [0, width) and the cells of a row apart (no_overlap with the cell widths)
- every pin on its cell's site grid, so that a segment ends on the pin's site centre and reaches the pin's track by a stub
- every met2 line of a row on its own site (no_overlap, size 1): the row's own channels, the shared lines, the channels passing through from the rows above and below, and the pin stubs
- the eight segments of a row on distinct tracks among tracks 1 to 10 (no_overlap, size 1)
- every channel inside the width
- the tap net of every row of equal length (`equal_tap.rR`), and the STOP branch of every row of equal length (`equal_stop.rR`)
- latch-up: the slice holds one tap and is narrower than a tap pitch, so both slice ends must lie within 15 um of the tap's diffusion (LU.2 and LU.3). With the tap at site p, the diffusion's left edge 0.145 um and right edge 0.315 um into the cell, this is 460 p <= 15000 - 145 and 460 (width - p) <= 15000 + 315 in nm

The first objective is the width. The second, with the width fixed, is the total wire of all rows.

### Length model

A segment through two points is 0.46 um per site between them. A segment through three points spans half the sum of their three distances, which keeps it linear. Each pin adds a met2 stub of 0.34 um per track between the pin's track and its segment's.

The tap channel runs from the tap segment of its row to the tap_in segment of the row above. With both tracks counted from their own row's lower edge, the run is 4.08 um + 0.34 um x (track above - track here), whatever the variants. On the pins' own tracks this is 8.16 um less the heights of the A and Y pins (from their cells' lower edges) going up into a flipped row, and the sum of those heights going up into an upright row. The Q channel runs down in the same way. A stub that overshoots adds its length twice, so the model gives the drawn met2 length exactly. The length of STOP, T0 and T1 along the column is the same for every placement and is left out.

The tap net of row R is its tap segment and stubs, the run up, and the tap_in segment and A stub of the row above. The top row's tap and Q wrap to the bottom row, as in the repeating datapath.

## Solver driver

`keslice slice` writes the model, removes any older answer and runs `solver/solve.py MODEL ANSWER` with `$KESLICE_PYTHON`, or `build/venv/bin/python` when that is not set. The driver runs CP-SAT with one worker, seed 13 and a deterministic-time limit per objective (`--work`, 60 by default). It fixes each objective at its optimum before the next and writes the answer only when every objective is OPTIMAL.

| exit of solve.py | meaning | keslice |
|---|---|---|
| 0 | every objective OPTIMAL, answer written | reads and checks the answer |
| 1 | a status other than OPTIMAL (INFEASIBLE, FEASIBLE at the work limit, UNKNOWN) | fails with the status and the solver's lines |
| 2 | garbled model, or OR-Tools missing | fails with the solver's reason |

An exit of 0 without an answer file also fails. No placement logic lives in the driver.

## Answer check

keslice refuses an answer, naming every broken constraint, unless:

- its format is `keslice-answer-1`, its status OPTIMAL and its name the model's
- every variable has a value inside its bounds, and no value is left over
- every linear, abs and no_overlap constraint holds on the values
- each objective, evaluated on the values, equals the value that the answer states
- the geometry holds again from the cell sites alone: every cell inside the width and apart from the others, and every diffusion of both variants within 15 um of a tap diffusion of its own well (the box distance that Magic grows in LU.2 and LU.3, with the flipped row mirrored)

The geometric part does not trust the model. A 40-site slice whose tap sits at site 0 leaves the far diffusions more than 15 um from it, and is refused even when its model lacks the latch-up constraints.

## Results

One slice, from `./target/release/keslice slice` (1 slice, 2 rows, work 60):

| row | dlytrim | tap | dff | nor2b | channels tap, q, out | tap net (um) | STOP branch (um) |
|---|---|---|---|---|---|---|---|
| 0 (upright) | 0 to 14 | 15 | 16 to 34 | 35 to 39 | 10, 33, 34 | 10.96 | 0.46 |
| 1 (flipped) | 0 to 14 | 15 | 16 to 34 | 35 to 39 | 15, 37, 34 | 10.96 | 0.46 |

The width is 40 sites (18.40 um), the sum of the cells, and the total wire of both rows is 45.10 um. The shared lines are on sites 16 (STOP), 2 (T0) and 8 (T1). The tap at site 15 leaves the left end 7.05 um and the right end 11.19 um from its diffusion.

### Benchmark

Model size and solver work for N slices, each in both variants (2N rows), solved together with one common width. Work is CP-SAT's deterministic time, conflicts and branches for each objective, from the answer's `work`.

| slices (rows) | variables | constraints (linear, abs, no_overlap) | width: time, conflicts, branches | wire: time, conflicts, branches | width (sites) beside the cells' 40 |
|---|---|---|---|---|---|
| 1 (2) | 103 | 98 (48, 44, 6) | 0.0027, 29, 473 | 0.537, 9120, 40468 | 40 |
| 2 (4) | 201 | 194 (94, 88, 12) | OPTIMAL, 0.589, 13623, 49879 | FEASIBLE at the limit, 60.0, 346340, 1879318 | no answer |
| 4 (8) | 397 | 386 (186, 176, 24) | UNKNOWN at the limit, 60.0, 216664, 983972 | not run | no answer |

The figures for 2 and 4 slices are from `./target/release/keslice slice --slices 2` and `--slices 4` at the default work of 60, and both runs failed. With two slices the width was proved in 0.59, but the wire was still not proved optimal when the limit was reached (8.5 min of wall time). With four slices CP-SAT found no placement at all within the limit, although repeating the one-slice answer in every pair of rows is one. solve.py writes no answer on failure, so the width of those runs is not known, and the 40 sites of one slice can be reached by repeating its answer. Solving the rows together does not scale, and the datapath should repeat the one-slice answer instead.

On this machine a deterministic time of 0.54 took about 6 s of wall time in solve.py, including about 1 s to load OR-Tools.

## Equal-length study

ke12_dlytrim_1 has A on track 5 and Y on track 3, so the run between rows differs by 0.68 x |11 - (5 + 3)| = 2.04 um between the variants. We solved the one-slice model again without `equal_tap.r1` (the same run writes it beside the model as `*.free.json`). The tap load is taken as the stage's A (7.52 fF) and the sampler's D (2.17 fF) from `lib/ke12__tt_025C_1v80.lib` plus 2 fF of wire, 11.68 fF in all. A difference in met2 gives 0.1 fF/um, and the 49 ps code-0 stage at tt scales with the load.

| case | tap nets (um) | difference (um) | difference (fF) | spread (%) | spread (ps) | total wire (um) |
|---|---|---|---|---|---|---|
| run difference of the pins alone | | 2.04 | 0.204 | 1.75 | 0.86 | |
| with equal lengths | 10.96, 10.96 | 0.00 | 0 | 0.00 | 0 | 45.10 |
| without | 10.84, 8.68 | 2.16 | 0.216 | 1.85 | 0.91 | 42.02 |

The equal-length constraint costs 3.08 um of wire over the two rows. Within this wire model a limit on tap_load_spread_pct between 0% and 1.85% separates the two cases and lies inside the 2% budget, but the margin is small. The measured spread with equal lengths will also hold the extracted mismatch between the variants, which is not known yet, and if it comes near 1.85% no limit separates the cases. The limit must therefore wait for the extracted slices.

## Limits of the model

- The cells' own met1 is not in the model. ke12_dff_1 and ke12_dlytrim_1 carry met1 risers that cover tracks 1 to 10 at several sites, and ke12_dff_1's D pin lies between two of them. `keslice slice` lists the segments that cross such met1. The one-slice answer has five (the tap net in both rows, tap_in in row 0 and T1 in both rows), so the segments cannot be drawn on met1 as placed.
- A pin reached by a stub needs a met1 landing on its own track, and another net's segment on that track over the pin's site would touch it. This is not modelled.

## Drawing

The slice is drawn as a block of one 4.08 um row, 40 sites (18.40 um) wide, in two variants. `ke12_slice_up` has VGND along its lower edge. `ke12_slice_dn` is the same block mirrored about y = 2.04 um, so that alternate rows of slices share their rails. Both are written by `keslice cells` beside the row cells (build/gds and lef/, LEF CLASS BLOCK with no site) and come from src/slice_draw.rs. The schematics cells/ke12_slice_up.spice and cells/ke12_slice_dn.spice are written by hand and instantiate the four row cells by name.

### Floor plan

The row cells are copied flat into the block, without their pins and markers, and with one pair of rails drawn across the whole width. The placement is one table at the top of src/slice_draw.rs until the placement model supplies it.

| instance | cell | sites |
|---|---|---|
| stage | ke12_dlytrim_1 | 0 to 14 |
| tap | ke12_tap_1 | 15 |
| sampler | ke12_dff_1 | 16 to 34 |
| detector | ke12_nor2b_1 | 35 to 39 |

The tap between the stage and the sampler keeps every diffusion of the slice within 15 um of it, and it ties the nwell to VPWR and the substrate to VGND inside the block. No spare site was needed for routing.

### Routing

The cells' own met1 blocks most horizontal met1 tracks, so the slice routes on met2 and met3 only.

- Each li1 pin is reached by an mcon and a met1 landing of at least 0.32 by 0.26 um. The landing holds a via1 and keeps m1.2 (0.14 um) from every met1 shape of the cell. The via1 is stacked on the mcon where the cell allows it.
- From each via1 a met2 run (0.28 um, for the via2 enclosure) goes along its own horizontal track to a via2 on the port's met3 stripe.
- Each port that leaves the row has a met3 stripe 0.33 um wide on a site centre. The stripes stop 0.15 um short of the upper and lower edges, so that stacked blocks keep m3.2 between their stripes and a slice's ports never join those of the row above.

Two pins do not take the plain stacked access. The stage's T1 pin square lies 0.51 um between two met1 risers of the cell, which leaves 0.23 um for a landing where via1 needs 0.26 um. Its mcon and via1 are therefore placed on the T1 li1 bar at (3.295, 1.31) um. The stage's A pin has a riser 0.17 um to its right, so its via1 is moved 15 nm left of the mcon.

### Ports

The stripes stand at the same x in both variants. Sites count from the block's left edge.

| port | direction | stripe site | stripe x (um) | joins |
|---|---|---|---|---|
| T0 | input | 1 | 0.69 | stage T0 |
| T1 | input | 5 | 2.53 | stage T1 |
| A | input | 9 | 4.37 | stage A, from the previous slice's TAP |
| STOP | input | 15 | 7.13 | sampler CLK |
| TAP | output | 19 | 8.97 | stage Y and sampler D, to the next slice's A |
| Q | output | 31 | 14.49 | sampler Q |
| QN | output | 33 | 15.41 | sampler Q_N |
| DA | input | 35 | 16.33 | detector A |
| HOT | output | 37 | 17.25 | detector Y |
| DBN | input | 39 | 18.17 | detector B_N |
| VPWR | inout | | | met1 rail, 0.48 um |
| VGND | inout | | | met1 rail, 0.48 um |

The detector of slice i computes T[i] & !T[i+1] (Y = !A & B_N), where T[i] is Q of an even tap and Q_N of an odd one. So the datapath joins DBN to this slice's own Q (even slice) or QN (odd slice), and DA to the next slice's QN (even) or Q (odd), and both outputs and both detector inputs are ports. The block has no VPB or VNB port either. Its tap joins the nwell to VPWR and the substrate to VGND, and LVS reports such ports as shorted ("the ports VPB and VPWR are shorted"), so the schematic connects every cell's VPB to VPWR and VNB to VGND. The T0, T1 and STOP stripes are shared by every slice and must be joined above the blocks by the datapath, because the stripes do not reach the row edges.

### Results

Both blocks are listed in signoff/ke12.toml as `[[cell]]` entries with `row = false` and the schematic's port order. They are not in `[library] cells`. Behavioural models cells/ke12_slice_up.v and cells/ke12_slice_dn.v let the logic check compare them with their extraction, and the Liberty check lists them as blocks without Liberty.

| check | result for both blocks |
|---|---|
| `signoff extract` | matches the schematic |
| drc (KLayout deck and Magic) | clean |
| lvs | match |
| pex | extracted |
| lef | pass |
| logic | pass |
| liberty | pass, no Liberty expected |
| area | 85.637 um2 each |

The views tests (`cargo test --test views`) check that the flipped block mirrors the upright one, that every stripe stays at the same x and on the site grid, and that stripes keep m3.2 from each other and across an abutted block. `scripts/pin_access.py` places row cells only and leaves out macros of CLASS BLOCK by their class.

## Not built yet

The drawing takes the placement table of `src/slice_draw.rs`, and `keslice slice` fails unless every cell of both rows of the one-slice answer stands on the site that the table gives it (`tests/slice.rs` holds this, and a moved cell is refused), so the blocks signed off are the placement solved. The drawing's met3 stripes and met2 runs are its own, however, and not the model's channels and met1 tracks. The model does not see the cells' own met1 or the pin landings, and solving two or four slices together does not reach an optimum within the work limit.
