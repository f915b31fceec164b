# CI budget

CI must end within 60 minutes, and we aim for 40 minutes on the 8-core runner. Every stage of `make check` prints its elapsed time beside its budget, and the figures below are copied from those lines.

## Measured

The table is from `make check` in the working tree on a machine with 8 cores, after the last change to the cells. The unit-test stage there found the crates built. The clean-clone run of `bash .ci/run` with an empty HOME, which fetches and builds every crate first, took 468 s in all on the commit before.

| stage | budget (s) | measured (s) |
|---|---|---|
| unit tests (Rust library, views, Liberty and tap tests; Python tests) | 300 | 3 |
| cells and LEF (`keslice cells` into `build/`) | 60 | 0 |
| device studies (`scripts/study`, two ngspice sessions through `.lib`) | 60 | 23 |
| extraction, the characteriser's tests and `keslice char` into `build/lib` | 600 | 321 |
| `signoff run signoff/ke12.toml` (six cells, four benches, arcs at two corners, two faults) | 900 | 81 |
| whole of `make check` | 2400 | about 430 |

Characterisation of the five logic cells took 62 ngspice sessions and 297 s on 8 workers in that run. Run alone it took 261 s with 31.4 minutes of processor time (`time keslice char`). The flip-flop's nine sessions per corner take most of it, because its setup and hold searches run about 300 transients each. Each session loads the models by direct includes, which took 0.35 to 0.46 s in a one-resistor deck against 8.14 s through `.lib`. The characteriser's tests (`tests/char.rs`, `tests/seq.rs`) run about 20 more sessions. Sign-off runs the four benches in eight more (dlytrim_balance, dff_sampling and pnor8en_levels as decks, pnor8en_static as a command, each at tt and ss). The ke12 block, the datapath, the sky130hd block and `signoff run signoff/tdc16.toml` are not built yet and have no measured time.

## Estimate for 2 cores

Characterisation is bound by processor time, so on 2 cores it should take about 31.4 / 2, some 16 minutes. Sign-off spreads its cells and benches over the cores and should take about three times as long (about 3 minutes). The unit-test stage, with its crate build, should take about 2 minutes. The whole run is therefore about 22 minutes on 2 cores, inside the 40-minute aim. The estimate has to be redone once the flip-flop's sequential arcs and the placed-and-routed builds exist.
