# CI budget

CI must end within 60 minutes, and we aim for 40 minutes on the 8-core runner. Every stage of `make check` prints its elapsed time beside its budget, and the figures below are copied from those lines. The stage budgets are printed, not enforced.

## Measured

Every run of this change shared the machine's 8 cores with one to three other runs of the same work (CI, `make` on a fresh clone, and the sampling bench's own trials), at load averages of 15 to 30, so each time below is longer than an unshared run's. The table gives the stage times of `bash .ci/run` on a fresh clone of 4dd7dde with an empty HOME and shared/ beside it, with `make` on a fresh clone of 4e2c04a beside it for the stages of the main job. The two commits differ only in a comment and the cell notes. That CI run failed in its characteriser tests: two hand calculations of ke12_pnor8en_1 still read the capacitance-only netlist's form. 672fad8 mends the energy's and lists the low level's as a miss, and its stages past sign-off were run in this tree rather than in a fresh CI run (see below).

| stage | budget (s) | CI at 4dd7dde (s) | `make` at 4e2c04a (s) |
|---|---|---|---|
| unit tests (Rust library, views, Liberty, tap and slice tests; Python tests) | 300 | 68 | not run |
| cells and LEF | 60 | 0 | 0 |
| LEF and pin access in OpenROAD | 120 | 9 | 13 |
| device studies | 60 | 22 | 32 |
| extraction and `keslice char` on the rc netlists | 900 | 1320 | 2575 |
| slice placement | 300 | 8 | 10 |
| `signoff run signoff/ke12.toml` | 900 | 675 | 2118 |
| characteriser and chain tests | 120 | 65, failed | not run |
| time step tests | 600 | not reached | not run |
| `keslice chain` | 120 | not reached | not run |
| whole of `make check` or `make` | 2400 | 2167, the stages up to the failure | 4881 |

Characterisation on the netlists with resistance takes the same 72 ngspice sessions as before. Its longest sessions are the clock-to-output tables of ke12_dff_1, whose rc netlist holds 171 resistors. The sampling bench now runs 16 sessions in sign-off (eight a corner), and the step tests run 24 more, most of them the flop's searches at half their step. Each session loads the models by direct includes, which took 0.35 to 0.46 s in a one-resistor deck against 8.14 s through `.lib`.

The step tests were also timed on their own in this tree, each sharing the machine as above. The four deck tests took 442 s together. The setup and hold tests at both corners took 1444 s when they still simulated the library's own step too, and now take only the half step against the Liberty of the char stage. The sampling test took 1168 s, of which 587 s for the 10 ps runs and 1167 s for the 5 ps runs side by side, four sessions each. A review probe of the extraction issue characterised the rc netlists in 677 s on 8 unshared workers, which is the best guide to an unshared run.

## The main job on a fresh clone

`make` must run on a fresh machine with nothing but its tools, so these runs were made on a fresh clone of 4e2c04a with the locked files beside it, an empty HOME and only PATH, PDK_ROOT and FLOW_HOME set. RUSTUP_HOME was not set, so the Makefile named the toolchains beside the cargo on PATH.

| run | result |
|---|---|
| `make` | exit 0 after 4881 s, ending `SIGNOFF OPEN ke12` (11 checks passed; routed, logic, spec and goals open, every item on the pending list). It fetched and built the crates and made `build/venv` with the solver's requirements |
| `make tools build/venv/.solver build/venv/.pytest` in the same clone | exit 0 after 3 s. `build/venv/.solver` was up to date, so no environment was made again. pytest was added, because only `make check` asks for it |
| `make` with ngspice taken off PATH (every other tool of /usr/local/bin linked into a folder that stood in its place) | exit 2 after less than 1 s, with `preflight: ngspice is not on PATH` |

The second run was the environment's targets rather than a whole second `make`, because the whole job took 81 minutes on the shared machine. In the first run the sampling bench did not finish within sign-off's 30 minutes at either corner, because the run was shared with CI and had been lowered in priority, so its row stood open without a figure. The characterisation took 2575 s and sign-off 2118 s in that run.

## Estimate for 2 cores

Characterisation, sign-off and the step tests are bound by processor time. From the probe's 677 s on 8 workers, characterisation alone needs up to 90 minutes of processor time, so about 45 minutes on 2 cores. The sampling bench's 16 sessions in sign-off and the 8 of its step test come on top, and the session times seen here, scaled to an unshared core, put them at roughly another hour on 2 cores. This is an estimate, not a run: `make check` on 2 cores would take about two hours, over the 60-minute limit. The plan's fallback for 2 cores only concerns the placed-and-routed comparison builds, which do not exist yet, so this stands as an open row of `signoff/pending` (`plan:budget:ci_two_cores`).

## Stages past sign-off at 672fad8

At 672fad8 the stages past sign-off were run in this tree on its own rc build, not in a fresh clone. `cargo test --test char --test seq --test chain` passed in 88 s. The step tests were started at the same time and had run for 14 minutes without finishing, with their twelve half-step sessions of the flop's searches and the decks sharing 8 cores, when these notes were written. Each step test had passed alone before, as given above. By these times CI on an unshared machine would take about 50 minutes, over the 40-minute aim and near the 60-minute limit, and the step tests of the flop's searches are the largest part that could be cut.
