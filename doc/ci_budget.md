# CI budget

CI must end within 60 minutes on any machine, and a later machine of this project may have only 2 cores, so every stage of `make check` has an allotment of processor seconds from the plan. `scripts/stage` runs each stage and prints its processor seconds (the user and system time of every process that the stage waited for) and its wall time beside the allotment. The allotments are printed, not enforced. A stage's wall time on N cores is about its processor time over N plus its longest single session, so a session that bounds a stage is split.

## Allotments

The plan gives one allotment to each group of stages. Where a group holds several stages of `make check`, the Makefile shares it out as below.

| group | allotment (s) | stages of `make check` and their shares (s) |
|---|---|---|
| build and unit tests | 300 | release build 150, unit tests 150 |
| cells, LEF reads and studies | 60 | cells and LEF 5, LEF and pin access in OpenROAD 20, device studies 25, slice placement 10 |
| extraction and characterisation | 600 (aim 400) | extraction and characterisation 600 |
| `signoff run signoff/ke12.toml` with the routed block | 600 | signoff ke12 600 |
| characteriser, step and chain tests | 400 | characteriser tests 60, time step tests 300, Liberty chain check 40 |
| the datapath drawn, extracted and signed off at three corners, its fault and the 30 mismatch samples | 2,800 | not built yet |
| the replay's proof against the whole datapath | 350 | not built yet |
| the ke12 routed build with OpenSTA | 300 | not built yet |
| the sky130hd build, `signoff/compare.toml` at tt and the report | 1,000 | not built yet |
| all | 6,410 | 53 min of packed work on 2 cores |

The slice placement has no group of its own in the plan. It takes about 8 s and is counted with the cells.

## Measured

RESULTS

## Where the time goes

PLACES
