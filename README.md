# keslice

keslice generates ke12, a 12-track standard-cell library for SKY130, and draws from it a 16-slice time-to-digital converter as a pitch-matched, bit-sliced datapath. The cells are drawn by Rust generators from one row template, with schematics written apart from the layout, and are signed off by the machine's `signoff` command. The same TDC RTL is also placed and routed by OpenROAD on ke12 and on sky130_fd_sc_hd, and the three builds are extracted and measured by the same testbenches for comparison.

At present the package builds the row template, the tech table, the five central cells (ke12_inv_1, ke12_nor2b_1, ke12_dff_1, ke12_dlytrim_1 and ke12_pnor8en_1) and ke12_tap_1 with their GDS, LEF, schematics and Verilog models, Liberty at tt and ss for the five logic cells, and the benches that the specification names for them. Everything else in the design is listed as not built yet in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the embedded defaults: cells (GDS in `build/gds`, LEF in `lef/`), extraction by `signoff extract`, Liberty in `lib/`, Verilog `specify` delays in `cells/`, `signoff run signoff/ke12.toml`, and the device studies |
| `make check` | the test command: the Rust and Python unit tests, the cells and their LEF, the device studies, extraction with the characteriser's tests and a characterisation into `build/lib`, `signoff run signoff/ke12.toml`, and last a print of `signoff/pending` |
| `keslice cells` | the generator, which draws every built cell from `template/ke12_row.toml` |
| `keslice char` | characterises the combinational cells at every corner of `signoff/ke12.limits.toml` and writes one Liberty file per corner |
| `keslice views` | writes the `specify` blocks of the Verilog models from the typical Liberty |
| `keslice taps GDS` | the tap cell's path resistance from VPWR to the nwell and from VGND to the substrate, from the drawn geometry and the kit's extraction values |
| `scripts/study NAME` | runs a device-level deck of `benches/` at tt (on_current, pseudo_nmos_sweep) |
| `keslice pitch` | prints the tap pitch in um, derived from the template's latch-up distance and the drawn cells |
| `keslice taps GDS` | prints the resistance from each rail to its tap in a tap cell's GDS, with sheet and contact values from the kit's Magic technology file |
| `bash .ci/run` | installs what the build uses and calls `make check` |

Every stage of `make check` prints its elapsed time beside its budget, and the run stops at the first failure.

## Tools

- GNU make, and Rust with cargo.
- Python 3 with venv. `.ci/run` makes `build/venv` and installs pytest there for the tests under `tests/python`. `benches/pnor8en_static.py` uses the standard library only. The crates are gds21 0.2 and lef21 0.2 (0.2.0 is the newest release of each on crates.io apart from a 3.0 pre-release), serde, toml and chrono.
- ngspice, Magic, Netgen and KLayout as installed with the set-up under `$PDK_ROOT`.
- The sky130A PDK under `$PDK_ROOT`.
- The machine's `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The slice solver and the placed-and-routed builds will add Python with OR-Tools, Yosys and OpenROAD-flow-scripts.

## Pending list

`signoff/pending` is the one list of what is not met, one row per line with its reason.

- A row `NAME:CHECK:ITEM` is a sign-off item that still fails.
- A `plan:` row is a part of the design that is not built yet.
- A row whose reason starts with `tool:` is a fault of the `signoff` command itself, and the project's own smallest check stands in for it.

CI prints the file last. No release is cut while it holds a row.

## Repository

| folder | contents | now |
|---|---|---|
| `src/` | keslice in Rust (tech table, template, generators, GDS and LEF writers, and later the characteriser, view writers, slice model, datapath and report) | tech table and the first generators |
| `template/` | `ke12_row.toml`, every number of the row | yes |
| `cells/` | schematics and Verilog models | six cells |
| `lef/` | site and cell LEF, committed and compared by sign-off with a fresh build under `build/lef` | site and six cells |
| `lib/` | tt and ss Liberty, committed and compared by sign-off with a fresh run under `build/lib` | five logic cells |
| `solver/` | `solve.py`, its requirements and its tests | not yet |
| `benches/` | ngspice testbenches and the static-power bench | `dlytrim_balance.sp`, `dff_sampling.sp`, `pnor8en_levels.sp`, `pnor8en_static.py`, `on_current.sp`, `pseudo_nmos_sweep.sp` |
| `rtl/`, `tdc/`, `flow/` | TDC RTL, datapath CDL, OpenROAD configurations | not yet |
| `signoff/` | sign-off configurations, locked limits, pending list | `ke12.toml`, limits, pending |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | test inputs written here, inputs taken from elsewhere, fault patches | `tests/cases/` (bad templates, bad technology files and made-up kit folders named nokit), `tests/faults/` (the EN and A0 exchange in ke12_pnor8en_1) |
| `doc/` | design notes, `design_review.rst`, `ci_budget.md`, results | cell notes, characterisation, review table and CI budget |

Build output goes to `build/`, which is never committed.
