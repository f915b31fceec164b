# CI budget

CI must end within 60 minutes, and we aim for 40 minutes on the 8-core runner. Every stage of `make check` prints its elapsed time beside its budget, and the figures below are copied from those lines.

## Measured

The table is from `bash .ci/run` on a fresh clone of a31a31d with an empty HOME and the locked files beside it, on a machine with 8 cores. Two slice benchmarks (`keslice slice --slices 2` and `--slices 4`) ran beside it for its first four minutes. The clone fetched and built every crate in its unit-test stage. `make check` took 494 s.

| stage | budget (s) | measured (s) |
|---|---|---|
| unit tests (Rust library, views, Liberty, tap and slice tests; Python tests, with two device studies run by the hand-calculation test) | 300 | 45 |
| cells and LEF (`keslice cells` into `build/`) | 60 | 0 |
| LEF and pin access in OpenROAD (`scripts/lef_read.py`, `scripts/pin_access.py`) | 120 | 5 |
| device studies (`scripts/study` and `scripts/reference_compare.py`, two ngspice sessions through `.lib`) | 60 | 14 |
| extraction and `keslice char` into `build/lib` | 600 | 221 |
| slice placement (`keslice slice`, two solves and the equal-length study) | 300 | 6 |
| `signoff run signoff/ke12.toml` (eight cells and two blocks, six benches at two corners, arcs at two corners, two faults) | 900 | 138 |
| characteriser tests (`tests/char.rs`, `tests/seq.rs` on the extracted netlists) | 120 | 34 |
| whole of `make check` | 2400 | 494 |

Characterisation of the seven logic cells took 72 ngspice sessions, 337 s on 8 workers in an earlier run (2b72fe7) and 221 s in this one. The flip-flop's ten sessions per corner take most of it, because its setup and hold searches run about 300 transients each. Each session loads the models by direct includes, which took 0.35 to 0.46 s in a one-resistor deck against 8.14 s through `.lib`. Sign-off's longest items are the two runs of `benches/dff_sampling.sp`, each about 120 transients of the extracted line and samplers. The ke12 block, the datapath, the sky130hd block and `signoff run signoff/tdc16.toml` are not built yet and have no measured time.

When the machine was shared with sizing sweeps, the same run took up to 1370 s, with characterisation at 747 s, over its stage budget. The stage budgets are printed, not enforced, so such a run still passes.

## Estimate for 2 cores

Characterisation and sign-off are bound by processor time, which we did not measure in this run. 337 s on 8 workers is at most 45 minutes of processor time, so on 2 cores characterisation should take at most about 23 minutes. Sign-off runs its benches and checks in parallel, and its longest item, the sampling bench, runs one corner on each core, so it should take about twice as long (about 10 minutes). The unit tests, with the crate build, should take about 2 minutes and the rest about 1 minute. The whole run is therefore about 36 minutes on 2 cores, under the 60-minute limit and the 40-minute aim. The estimate has to be redone once the placed-and-routed builds exist, and if it passes 60 minutes the two comparison builds are measured at tt only.
