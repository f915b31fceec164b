# CI budget

CI must end within 60 minutes, and we aim for 40 minutes on the 8-core runner. Every stage of `make check` prints its elapsed time beside its budget, and the figures below are copied from those lines.

## Measured

The run below is `bash .ci/run` on a fresh clone of main with an empty HOME, so cargo fetched every crate into `build/cargo` first. The machine had 8 cores.

| stage | budget (s) | measured (s) |
|---|---|---|
| unit tests (`cargo test --release`, including the crate download and build) | 300 | 29 |
| cells and LEF (`keslice cells` into `build/`) | 60 | 0 |
| `signoff run signoff/ke12.toml` on three cells | 600 | 12 |
| whole of `make check` | 2400 | 42 |

No ngspice session is run by the project yet, so the session count is 0 and the model load time per session has not been measured here. Characterisation, the ke12 block, the datapath, the sky130hd block and `signoff run signoff/tdc16.toml` are not built yet and have no measured time.

## Estimate for 2 cores

The unit-test stage is bound by compiling the crates, which uses every core, so we expect about four times its time on 2 cores (about 2 minutes). The sign-off run is dominated by Magic and KLayout on one cell at a time and should take about 30 s. The whole run is therefore about 3 minutes on 2 cores, far inside the budget. The estimate has to be redone once characterisation and the placed-and-routed builds exist.
