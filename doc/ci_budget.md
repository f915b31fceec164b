# CI budget

CI must end within 60 minutes, and we aim for 40 minutes on the 8-core runner. Every stage of `make check` prints its elapsed time beside its budget, and the figures below are copied from those lines.

## Measured

The run below is `bash .ci/run` on a fresh clone of main with an empty HOME, so cargo fetched every crate into `build/cargo` first. The machine had 8 cores, and the configuration held six cells, two benches at two corners and one fault.

| stage | budget (s) | measured (s) |
|---|---|---|
| unit tests (`cargo test --release`, including the crate download and build) | 300 | 30 |
| cells and LEF (`keslice cells` into `build/`) | 60 | 0 |
| `signoff run signoff/ke12.toml` (the spec group's two benches took 38 s of it) | 600 | 51 |
| whole of `make check` | 2400 | 81 |

The project's own code runs no ngspice session yet. Sign-off runs the two benches in four sessions (dlytrim_balance and dff_sampling, each at tt and ss), and the dff_sampling session holds 44 transients because of its two bisections. Its decks take the models through sign-off, so the model load time per session of the characteriser has not been measured here. Characterisation, the ke12 block, the datapath, the sky130hd block and `signoff run signoff/tdc16.toml` are not built yet and have no measured time.

## Estimate for 2 cores

The unit-test stage is bound by compiling the crates, which uses every core, so we expect about four times its time on 2 cores (about 2 minutes). The sign-off run spreads its cells and benches over the cores, so we expect about three times its time on 2 cores (about 2.5 minutes). The whole run is therefore about 5 minutes on 2 cores, far inside the budget. The estimate has to be redone once characterisation and the placed-and-routed builds exist.
