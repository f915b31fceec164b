# TDC slice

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
- Q has no stripe. It drops from the sampler's via1 on met2 and runs on the detector's track to its input A.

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
| QN | output | 33 | 15.41 | sampler Q_N, to the previous slice's DBN |
| HOT | output | 37 | 17.25 | detector Y |
| DBN | input | 39 | 18.17 | detector B_N, from the next slice's QN |
| VPWR | inout | | | met1 rail, 0.48 um |
| VGND | inout | | | met1 rail, 0.48 um |

We tie the detector's A (DA) to the sampler's Q inside the slice, so neither Q nor DA is a port. The block has no VPB or VNB port either. Its tap joins the nwell to VPWR and the substrate to VGND, and LVS reports such ports as shorted ("the ports VPB and VPWR are shorted"), so the schematic connects every cell's VPB to VPWR and VNB to VGND. The T0, T1 and STOP stripes are shared by every slice and must be joined above the blocks by the datapath, because the stripes do not reach the row edges.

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
