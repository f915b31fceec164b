# keslice

keslice generates ke12, a 12-track standard-cell library for SKY130, and draws from it a 16-slice time-to-digital converter as a pitch-matched, bit-sliced datapath. The cells are drawn by Rust generators from one row template, with schematics written apart from the layout, and are signed off by the machine's `signoff` command. The same TDC RTL is also placed and routed by OpenROAD on ke12 and on sky130_fd_sc_hd, and the three builds are extracted and measured by the same testbenches for comparison.

At present the package builds the row template, the tech table, seven logic cells (ke12_inv_1, ke12_inv_4, ke12_buf_2, ke12_nor2b_1, ke12_dff_1, ke12_dlytrim_1 and ke12_pnor8en_1) and ke12_tap_1 with their GDS, LEF, schematics and Verilog models, Liberty at tt and ss for the logic cells, the benches that the specification names for them, the slice placement model with its solver and check, and the upright and flipped slice blocks (ke12_slice_up and ke12_slice_dn). Everything else in the design is listed as not built yet in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the embedded defaults: cells (GDS in `build/gds`, LEF in `build/lef`), the committed LEF read by OpenROAD and its pin access run on every signal pin, the device studies beside the reference tables, extraction by `signoff extract`, Liberty in `build/lib`, the slice solved afresh against the committed answer with its equal-length study, and `signoff run signoff/ke12.toml`, whose rebuilt check compares the committed views with the fresh ones |
| `make check` | the test command: the Rust and Python unit tests, every stage of `make`, the characteriser's and chain tests on the extracted netlists, the time step tests (every bench and search that finds an instant, and the delay benches, at half their step at the corner and points where the step matters most, by the rule that each test states, against sign-off's run or the Liberty at their own step), `keslice chain`, and last a print of `signoff/pending` |
| `make views` | copies the fresh LEF and Liberty over the committed ones in `lef/` and `lib/` and rewrites the Verilog `specify` blocks, after a change to a cell or to the characteriser |
| `keslice cells` | draws every built cell and the two slice blocks from `template/ke12_row.toml` (by default GDS in `build/gds` and LEF in `lef/`); the blocks come from `cells/ke12_slice.answer.json`, or from the answer that `KESLICE_SLICE_ANSWER` names |
| `keslice pitch` | prints the tap pitch in um, derived from the template's latch-up distance and the tap cell's diffusion |
| `keslice char` | characterises the extracted logic cells at every corner of `signoff/ke12.limits.toml` and writes one Liberty file per corner, with a line as each ngspice session ends and the sum of the sessions' times at the end |
| `keslice views` | writes the `specify` blocks of the Verilog models from the typical Liberty |
| `keslice libdiff OLD NEW [--reference REF]` | compares two Liberty files, or two folders of them paired by name, and prints for each table kind the largest difference against its bound (delay, transition, setup, hold and pulse width within 1% or 0.5 ps, capacitance, energy and leakage within 2%); with a reference made by the old method at half its step, a value past its bound passes only where the new value lies nearer the reference than the old one |
| `keslice chain [--lib DIR]` | sums the Liberty's delays along chains of extracted ke12_inv_1 and ke12_nor2b_1 at every corner, each stage at the transition and load that the Liberty gives it, and prints the error against ngspice; it fails only when something cannot run |
| `keslice sampling` | the sign-off bench dff_sampling: the sampling instants of ke12_dff_1 for a rising and a falling D at every trim code, each with the slaves holding the old and the new value, one ngspice session each, bracketed from the Liberty's setup figures; sign-off runs it with its SIGNOFF_ variables set |
| `keslice slow-clock` | the sign-off bench dff_slow_clock: the setup of ke12_dff_1 for a rising and a falling D (0.1 ns) at the slowest CLK transition that the built Liberty accepts (CLK's max_transition, or else the library's default), searched as the characteriser searches it and read from the Liberty by OpenSTA; sign-off runs it with its SIGNOFF_ variables set |
| `keslice taps GDS` | prints the resistance from each rail to its tap in a tap cell's GDS, with sheet and contact values from the kit's Magic technology file |
| `keslice slice [--slices N]` | places and routes the upright and flipped slice (N copies of both for the benchmark) through `solver/solve.py`, checks the answer and, for one slice, that the committed answer is the same, and prints the routes and the equal-length study, which reads the extracted blocks in `build/extracted` (`doc/slice.md`) |
| `keslice --help` | prints the usage |
| `scripts/study NAME` | runs a device-level deck of `benches/` at tt (on_current, pseudo_nmos_sweep) |
| `scripts/lef_read.py LEF ...` | reads the kit's technology LEF and the given LEF in OpenROAD and fails on any warning or error of its reader |
| `scripts/pin_access.py LEF ...` | places every row cell of the given LEF upright and flipped between neighbours and fails where OpenROAD's `pin_access` finds no access point on a signal pin |
| `scripts/compare_kit.py [--cells]` | prints ke12_dff_1 beside the kit's dfxbp_1, or with `--cells` every ke12 cell beside the kit's nearest, from the committed Liberty and the kit's, at 0.05 ns transitions and 5 fF |
| `scripts/net_resistance.py NETLIST [--top N] [--net NAME]` | prints, for a netlist extracted with resistance, the resistance from each net's port node to every transistor terminal on it, the largest first |
| `scripts/reference_compare.py NAME OUT` | prints a device study's output beside the reference document's table in `tests/fixtures`, and fails on an unparsed or missing figure |
| `make fixtures REFERENCE=DIR` | copies the tables of the reference documents in DIR into `tests/fixtures` with `scripts/reference_fixtures.py`, which finds each document by its title; CI reads only the committed copies |
| `build/venv/bin/python solver/solve.py MODEL ANSWER` | solves a solver-neutral model in CP-SAT with one worker, a fixed seed and a deterministic work limit, and writes the answer only when every objective is optimal |
| `bash .ci/run` | installs what the machine lacks (make, python3 and its venv module from Debian's packages) and calls `make check` |

Both `make` and `make check` first run `scripts/preflight`, which fails within seconds, naming what is missing, unless cargo runs and ngspice, Magic, Netgen, OpenROAD, OpenSTA (`sta`), `signoff` and python3 with its venv module are on PATH, and PDK_ROOT and FLOW_HOME name the kit and the flow. Where RUSTUP_HOME is not set and HOME holds no toolchain, the Makefile names the rustup folder beside the cargo on PATH. Every stage runs through `scripts/stage`, which prints its processor seconds (the user and system time of every process that it waited for) and its wall time beside the stage's allotment of processor seconds, and the run stops at the first failure. The allotments are in the Makefile and `doc/ci_budget.md`.

## Tools

- GNU make, and Rust with cargo. The crates come from the Rust registry: gds21 0.2 and lef21 0.2 (0.2.0 is the newest release of each apart from a 3.0 pre-release), serde, serde_json, toml, rust_decimal and chrono.
- Python 3 with venv. `make` makes `build/venv` once, behind a stamp file, with the solver's requirements from the Python registry, and `make check` adds pytest there for the tests under `tests/python`. `benches/pnor8en_static.py` and the scripts use the standard library only.
- ngspice, Magic, Netgen, KLayout, OpenROAD and OpenSTA (`sta`, for the bench dff_slow_clock) as installed (every ngspice deck, sign-off's included, selects ngspice's KLU solver with `.options klu`), with the set-up under `$PDK_ROOT` and the sky130hd platform of OpenROAD-flow-scripts under `$FLOW_HOME` (for its technology LEF).
- The sky130A PDK under `$PDK_ROOT`.
- The machine's `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

- OR-Tools (ortools 9.15 from the Python registry, pinned in `solver/requirements.txt`), which `make` installs into `build/venv` for `solver/solve.py`, the slice solver.

The placed-and-routed builds will add Yosys and OpenROAD-flow-scripts.

## Pending list

`signoff/pending` is the one list of what is not met, one row per line with its reason.

- A row `NAME:CHECK:ITEM` is a sign-off item that still fails.
- A `plan:` row is a part of the design that is not built yet.
- A row whose reason starts with `tool:` is a fault of the `signoff` command itself, and the project's own smallest check stands in for it.

CI prints the file last. No release is cut while it holds a row.

## Repository

| folder | contents | built so far |
|---|---|---|
| `src/` | keslice in Rust: the tech table, template and generators (`src/cells`), GDS and LEF writers, the characteriser (`src/char`), Liberty and Verilog writers and the Liberty comparison, the benches and checks that keslice runs itself (`src/bench`: chain check, sampling bench, slow-clock setup bench, step comparison, tap resistance), the slice model and check, and later the datapath and report | all but the datapath and report |
| `template/` | `ke12_row.toml`, every number of the row | yes |
| `cells/` | schematics and Verilog models, and `ke12_slice.answer.json`, the one-slice answer that `keslice slice` generated and the slice blocks are drawn from | eight cells and two blocks |
| `lef/` | site and cell LEF, committed and compared by sign-off with a fresh build under `build/lef` | site and eight cells |
| `lib/` | tt and ss Liberty, committed and compared by sign-off with a fresh run under `build/lib` | seven logic cells |
| `solver/` | `solve.py`, its requirements and its tests | yes |
| `benches/` | ngspice testbenches and the static-power bench (the sampling bench is `keslice sampling` and the slow-clock setup bench `keslice slow-clock`) | `dlytrim_balance.sp`, `slice_tap_spread.sp`, `pnor8en_levels.sp`, `pnor8en_static.py`, `on_current.sp`, `pseudo_nmos_sweep.sp` |
| `scripts/` | the device-study runner, the reference comparison, the OpenROAD view checks, the comparison with the kit and the resistance of extracted nets | `study`, `reference_compare.py`, `reference_fixtures.py`, `lef_read.py`, `pin_access.py`, `compare_kit.py`, `net_resistance.py` |
| `rtl/`, `tdc/`, `flow/` | TDC RTL, datapath CDL, OpenROAD configurations | not yet |
| `signoff/` | sign-off configuration, locked limits, pending list | `ke12.toml`, `ke12.limits.toml`, `pending` |
| `tests/` | Rust tests, Python tests in `tests/python`, inputs written here in `tests/cases`, inputs taken from elsewhere in `tests/fixtures`, fault patches in `tests/faults` | yes |
| `doc/` | cell and characterisation notes, `design_review.rst`, `ci_budget.md` | yes |

Build output goes to `build/`, which is never committed.
