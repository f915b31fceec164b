# Slice placement

One slice of the TDC holds one delay stage, its sampler, its one-hot detector and a well tap in a single 4.08 um row. The slices are stacked, and alternate rows are mirrored about the x axis so that neighbours share a rail. `keslice slice` places and routes both variants of the slice (upright and flipped) at once, so that they have exactly the same width. The placement and routing are written as a solver-neutral model, solved by `solver/solve.py` in OR-Tools CP-SAT, and checked by keslice before anything uses them. The blocks ke12_slice_up and ke12_slice_dn are drawn from the committed answer.

| cell | role in slice i | width (sites) | pins used (site, track in the upright cell) |
|---|---|---|---|
| ke12_dlytrim_1 | stage i | 15 | A (12, 5), Y (11, 3), T0 (3, 4), T1 (9, 4) |
| ke12_dff_1 | sampler of tap i | 19 | CLK (1, 5), D (4, 5), Q (15, 6) in the upright row, Q_N (18, 6) in the flipped row |
| ke12_nor2b_1 | one-hot bit i | 5 | A (1, 4), B_N (3, 4), Y (0, 6) |
| ke12_tap_1 | well tap | 1 | none |

Widths and pin places are read from the generators. The cells add up to 40 sites (18.40 um), well inside one tap pitch of 29.90 um.

## Nets

The stage's output (the tap) goes to the sampler's D in its own row and up to the next stage's A in the row above. For a rising START, tap i rises in an even slice and falls in an odd one, so the thermometer bit T[i] is Q of an even slice and Q_N of an odd one. The upright row holds the even slices and the flipped row the odd ones, so each variant has one bit output and no choice is left to the datapath. The bit goes to the slice's own detector (B_N) and down to the detector of the slice below (A), which gives Y = T[i] & !T[i+1].

| net | port | joins | column |
|---|---|---|---|
| tap | TAP | dlytrim Y, dff D | own, up into the row above |
| tap_in | A | dlytrim A | the tap column of the row below |
| stop | STOP | dff CLK | shared by every row |
| t0, t1 | T0, T1 | dlytrim T0, T1 | shared by every row |
| bit | BIT | dff Q (upright) or Q_N (flipped), nor2b B_N | own, down into the row below |
| next | NEXT | nor2b A | the bit column of the row above |
| hot | HOT | nor2b Y | own, inside the row |

## Routing model

The cells' own met1 covers tracks 1 to 10 at many sites (ke12_dlytrim_1 and ke12_dff_1 carry full-height met1 risers), so no signal runs on met1 across a cell. Every route has three parts:

- Pin access. An mcon on the pin's li1, a met1 landing and a via1 on one of the tracks 1 to 10, at a site centre or a site edge. `access_options` in src/slice_draw.rs keeps, for each track, the via1 nearest the pin's square whose landing keeps m1.2 (0.14 um) from every met1 shape of the cell and its rails, and half of m1.2 from the cell's sides. A via1 off the pin's square makes the landing a met1 jog, whose length counts as wire.
- A met2 run on the via1's track from the via1 to the net's column, ending in a via2. The run is 0.28 um tall all along, the height of the via2 enclosure, because a thinner wire between the two enclosures leaves notches under m2.2.
- A vertical met3 column, 0.33 um wide, on a site centre.

ke12_dlytrim_1's T1 square lies between two met1 risers 0.51 um apart, which leaves 0.23 um for a landing where a via1 enclosure needs 0.26 um. Every access of T1 therefore takes its mcon further along the T1 li1 bar, with a jog of 0.12 um or more. The stage's A pin takes its via1 half a site to its left for the same reason.

## Model

The model is in `keslice-model-1`, with every value an integer. Positions are in sites, half sites and row tracks, and lengths in nm. Row R is upright when R is even. A cell's track k is row track k in an upright row and 11 - k in a flipped one.

| variable | meaning |
|---|---|
| `width` | slice width in sites, one variable for every row |
| `rR.cell.KEY` | site of each cell in row R |
| `rR.access.KEY.PIN.tK` | 0 or 1: the pin's via1 is the one on the cell's track K |
| `rR.track.KEY.PIN` | row track of the pin's run |
| `rR.pin.KEY.PIN` | x of the pin's via1, in half sites |
| `rR.channel.tap`, `.bit`, `.hot` | site of the row's own columns |
| `channel.stop`, `.t0`, `.t1` | site of the shared columns |
| `rR.span.KEY.PIN`, `rR.from.KEY.PIN` | length and left end of the pin's run, in half sites |
| `rR.end.tap`, `.tap_in`, `.bit`, `.next` | row track where a column piece ends inside row R |
| `rR.length.tap`, `rR.length.stop` | tap net and STOP branch of row R |
| `wire` | total wire of every row |

The constraints are:

- every cell inside [0, width) and the cells of a row apart
- exactly one access per pin, and no two accesses of pins of one cell whose landings come within m1.2 of each other
- the runs on the same or neighbouring tracks at least three half sites apart (no_overlap of items whose length is the run's span and which count only when their access is chosen). This holds m2.2 between a via2 enclosure, which reaches 0.185 um past the run's end, and the next run.
- the met3 columns of a row at least two sites apart (m3.2), counting the columns that pass through from the rows above and below, and every column at least one site from the slice's sides
- the tap column from its lowest run up to the row's upper edge, and on into the row above as far as that row's A run. The bit column runs down in the same way. A column piece that ends inside a block must be 0.73 um long, for m3.6 on its own.
- every tap net of equal length (`equal_tap.rR`), and every STOP branch of equal length (`equal_stop.rR`)
- latch-up: the slice holds one tap and is narrower than a tap pitch, so both slice ends must lie within 15 um of the tap's diffusion (LU.2 and LU.3). With the tap at site p, the diffusion's left edge 0.145 um and right edge 0.315 um into the cell, this is 460 p <= 15000 - 145 and 460 (width - p) <= 15000 + 315 in nm

Three rules come from the equal-length study below. Each keeps a coupling between the stage's input and its output, whose Miller charge counts twice, the same in both variants:

- the stage's A and Y take only their shortest access
- the tap column in the row above ends exactly at the A run, so that no stub of the stage's input column hangs beside the output's runs
- the A run and the sampler's D run keep at least four tracks (1.36 um) apart where they overlap in x

The first objective is the width. The second, with the width fixed, is the total wire of all rows.

### Length model

A run is 0.23 um per half site. A jog is the landing's distance from the mcon to the via1. The tap column in row R is 4.08 um less the height of its lower end, and its piece in the row above is the height of that piece's upper end, with the heights taken at the track centres. The bit column counts in the same way downwards. A column may reach past its last run, which is how the model adds a jog to equalise the lengths, and such a stub is drawn and counted. STOP, T0 and T1 run through every row, so only their runs count.

The tap net of row R is the Y and D routes, its column up to the upper edge, the column piece in the row above and the A route there. `tests/slice.rs` measures the drawn routes of both rows again from the answer and finds the model's length.

## Solver driver

`keslice slice` writes the model, removes any older answer and runs `solver/solve.py MODEL ANSWER` with `$KESLICE_PYTHON`, or `build/venv/bin/python` when that is not set. The driver runs CP-SAT with one worker, seed 13 and a deterministic-time limit per objective (`--work`, 60 by default). It fixes each objective at its optimum before the next and writes the answer only when every objective is OPTIMAL. A no_overlap item may carry a `length` variable, which adds to its size, and a `present` variable, which must be 0 or 1; the driver builds such items as CP-SAT intervals, optional where `present` is given.

| exit of solve.py | meaning | keslice |
|---|---|---|
| 0 | every objective OPTIMAL, answer written | reads and checks the answer |
| 1 | a status other than OPTIMAL (INFEASIBLE, FEASIBLE at the work limit, UNKNOWN) | fails with the status and the solver's lines |
| 2 | garbled model, a presence that is not 0-1, or OR-Tools missing | fails with the solver's reason |

An exit of 0 without an answer file also fails. No placement logic lives in the driver.

## Answer check

keslice refuses an answer, naming every broken constraint, unless:

- its format is `keslice-answer-1`, its status OPTIMAL and its name the model's
- every variable has a value inside its bounds, and no value is left over
- every linear, abs and no_overlap constraint holds on the values, with an item's length added and an absent item left out, and a presence other than 0 or 1 or a negative length refused
- each objective, evaluated on the values, equals the value that the answer states
- the geometry holds again from the cell sites alone: every cell inside the width and apart from the others, and every diffusion of both variants within 15 um of a tap diffusion of its own well (the box distance that Magic grows in LU.2 and LU.3, with the flipped row mirrored)

The geometric part does not trust the model. A 40-site slice whose tap sits at site 0 leaves the far diffusions more than 15 um from it, and is refused even when its model lacks the latch-up constraints.

## Results

One slice, from `make slice` (`keslice slice`, 1 slice, 2 rows, work 60). Both objectives were proved in a deterministic time of 0.29 in all.

| row | dlytrim | tap | dff | nor2b | tap net (um) | STOP branch (um) |
|---|---|---|---|---|---|---|
| 0 (upright) | 0 to 14 | 15 | 16 to 34 | 35 to 39 | 11.08 | 1.14 |
| 1 (flipped) | 0 to 14 | 15 | 16 to 34 | 35 to 39 | 11.08 | 1.14 |

The width is 40 sites (18.40 um), the sum of the cells, and the total wire of both rows is 42.53 um. The tap at site 15 leaves the left end 7.05 um and the right end 11.19 um from its diffusion.

| column | upright site | flipped site | x (um) |
|---|---|---|---|
| T0 | 2 | 2 | 1.15 |
| T1 | 7 | 7 | 3.45 |
| TAP | 15 | 10 | 7.13, 4.83 |
| A | 10 | 15 | 4.83, 7.13 |
| STOP | 18 | 18 | 8.51 |
| HOT | 33 | 33 | 15.41 |
| NEXT | 35 | 37 | 16.33, 17.25 |
| BIT | 37 | 35 | 17.25, 16.33 |

The tap column of one variant is the A column of the other, and the bit column of one is the NEXT column of the other, so the columns meet at the shared edge of two stacked blocks.

### Benchmark

Model size and solver work for N slices, each in both variants (2N rows), solved together with one common width. Work is CP-SAT's deterministic time, conflicts and branches for each objective, from the answer's `work` or the solver's lines.

| slices (rows) | variables | constraints (linear, abs, no_overlap) | width: time, conflicts, branches | wire: time, conflicts, branches | width (sites) beside the cells' 40 |
|---|---|---|---|---|---|
| 1 (2) | 275 | 180 (132, 20, 28) | 0.091, 1434, 11447 | 0.195, 1859, 14256 | 40 |
| 2 (4) | 545 | 358 (262, 40, 56) | 45.6, 58852, 861602 | 5.44, 16636, 198051 | 40 |
| 4 (8) | 1085 | 714 (522, 80, 112) | UNKNOWN at the limit, 60.0, 23472, 1278834 | not run | no answer |

The figures for 2 and 4 slices are from `keslice slice --slices 2` and `--slices 4` at the default work of 60. Two slices reached the optimum, 40 sites and 85.07 um of wire, twice the wire of one slice, but proving the width took 500 times the work of one slice. With four slices CP-SAT found no placement within the limit, although repeating the one-slice answer is one, and solve.py wrote no answer. The cost grows far faster than the model, so the datapath repeats the one-slice answer. On this machine, with another solve beside it, a deterministic time of 1 took about 6 s of wall time in solve.py.

## Equal-length study

ke12_dlytrim_1 has A on track 5 and Y on track 3, so a tap column that stayed on the pins' own tracks would differ by 0.68 x |11 - (5 + 3)| = 2.04 um between the variants. `keslice slice` solves the model again without `equal_tap.r1` (written beside the model as `*.free.json`) and prints both cases with the tap load taken from the stage's A and the sampler's D in `lib/ke12__tt_025C_1v80.lib` (9.68 fF) and the mean extracted wire of the tap node. A slice's tap node is the TAP net of its block and the A net of the block above, summed over every capacitor in `build/extracted` that `signoff extract` writes.

| case | tap nets (um) | wire (um) | from the lengths at 0.1 fF/um | from the extracted capacitance |
|---|---|---|---|---|
| equal lengths (committed answer) | 11.08, 11.08 | 42.53 | 0 | 5.879 and 6.154 fF, 1.75% |
| without the constraint | 11.30, 9.02 | 39.34 | 2.28 um, 1.45% | not drawn by the flow |

The capacitances do not predict the delays. The `slice_tap_spread` bench (benches/slice_tap_spread.sp) stacks seven extracted blocks as in the datapath and measures the tap-to-tap delay of two upright and two flipped slices in the middle, each averaged over a rising and a falling tap, with STOP held low at code 0. Its spread is the largest less the smallest of the four over their mean. We measured the answer without the constraint in a scratch copy, with its blocks drawn from `build/slice/slice1.answer.free.json` through `KESLICE_SLICE_ANSWER`, extracted by `signoff extract` and run by `signoff sim signoff/ke12.toml slice_tap_spread`.

| blocks drawn from | rule set | tt (%) | ss (%) |
|---|---|---|---|
| equal lengths | first model, every access open | 1.70 | 1.70 |
| without | first model | 0.60 | 0.59 |
| equal lengths | A and Y on their shortest access | 1.15 | 1.11 |
| without | A and Y on their shortest access | 1.10 | 1.11 |
| equal lengths | and the A column ends at its run | 0.73 | 0.71 |
| equal lengths (committed) | and A and D runs four tracks apart | 0.46 | 0.46 |
| without | all three rules | 0.56 | 0.52 |

In the first model the solver met the equal lengths with a 0.9 um met1 jog of the stage's A beside the stage's own Y riser in the flipped row. That raised the coupling from A to TAP from 0.36 to 0.61 fF, and the flipped stage ran 0.8 ps slower, so the equal-length answer had three times the spread of the free one. The three rules above bring the coupling to 0.414 and 0.418 fF in the two variants and the spread to 0.46% at both corners. Two upright slices of the same bench differ by 0.05 ps (0.1%), which bounds what a limit can resolve.

No tap_load_spread_pct limit separates the two cases with margin: with the rules in place they differ by 0.10 points at tt and 0.06 at ss, under the 0.1 point scatter of the bench itself. The no-equal-length fault therefore cannot be caught by this figure and stands as a miss on signoff/pending (`plan:fault:no_equal_length`), and the pins were not moved to make it catchable. The equal-length constraint still buys little here, because the optimum without it already lands within 2.3 um, and the stage's input-to-output coupling matters more than the length. The own row `slice_tap_load_spread` holds the committed blocks to the 2% that the plan gives tap_load_spread_pct until the datapath sets it.

## Drawing

The slice is drawn as a block of one 4.08 um row, 40 sites (18.40 um) wide, in two variants. `ke12_slice_up` is row 0 of the answer, with VGND along its lower edge. `ke12_slice_dn` is row 1, drawn mirrored about y = 2.04 um so that VPWR lies along its lower edge. Both are written by `keslice cells` beside the row cells (build/gds and lef/, LEF CLASS BLOCK with no site) from src/slice_draw.rs. The drawing reads `cells/ke12_slice.answer.json`, or the answer named by `KESLICE_SLICE_ANSWER`, checks it against the model again (or against the model without equal taps, when the answer names that model) and draws its cells, accesses, runs and columns. `make slice` solves the slice afresh and fails unless the committed answer gives every variable the same value.

The row cells are copied flat into the block, without their pins and markers, and with one pair of rails drawn across the whole width. The tap ties the nwell to VPWR and the substrate to VGND inside the block, so the block has no VPB or VNB port and the schematics join every cell's VPB to VPWR and VNB to VGND.

| port | direction | joins |
|---|---|---|
| A | input | stage A, from the TAP of the slice below |
| T0, T1 | input | stage trim |
| STOP | input | sampler CLK |
| TAP | output | stage Y and sampler D, to the A of the slice above |
| BIT | output | sampler Q (upright) or Q_N (flipped) and detector B_N, to the NEXT of the slice below |
| NEXT | input | detector A, from the BIT of the slice above |
| HOT | output | detector Y |
| VPWR, VGND | inout | met1 rails, 0.48 um |

Every signal port is a met3 column. TAP, A, BIT, NEXT, STOP, T0 and T1 reach the block edge where they continue into the next block, and HOT stops 0.15 um short of both edges. The schematics cells/ke12_slice_up.spice and cells/ke12_slice_dn.spice are written by hand, and the behavioural models cells/ke12_slice_up.v and cells/ke12_slice_dn.v let the logic check compare them with their extraction.

Both blocks are `[[cell]]` entries of signoff/ke12.toml with `row = false` and the schematic's port order. `signoff run signoff/ke12.toml --only drc,lvs,pex,lef` passed both blocks with the committed answer (KLayout and Magic DRC clean, LVS match), and each block is 85.637 um2. The views tests check that the flipped block has VPWR below, that each column leaving one block meets the column of the same net entering the other at the shared edge, and that the met3 of each block and of the two stacks keeps m3.2 and m3.6.

## Limits

- Solving two or four slices together does not reach an optimum within the work limit (see the benchmark), and the datapath repeats the one-slice answer instead.
- The met2 runs of a block can come within 0.05 um of its left and right edges, so two blocks must not abut side by side. The datapath stacks them only.
- The model has no figure for coupling. The three rules above keep the one coupling that the study found, and the `slice_tap_spread` bench measures the rest.
