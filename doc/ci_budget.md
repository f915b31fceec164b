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

The slice placement has no group of its own in the plan. It took 11 to 13 s and is counted with the cells.

## Measured

Both runs are `bash .ci/run` on a fresh clone with an empty HOME and shared/ beside it, as CI runs it. The 2-core run was pinned with `taskset -c 0,1` on a machine that ran nothing else on those cores, and it cloned 4becfd8. The 8-core run cloned 1fabbf4, which differs from 4becfd8 only in notes, the pending list and the test of `scripts/stage`. Processor and wall seconds are the stage lines that each run printed, and the longest session is the longest ngspice session that the stage's own log names. The stages without ngspice sessions run one process, or a few short ones, so their longest session is about their wall time.

| stage | allotment (s) | processor, 2 cores (s) | wall, 2 cores (s) | processor, 8 cores (s) | wall, 8 cores (s) | longest session (s) |
|---|---|---|---|---|---|---|
| release build | 150 | 172 | 93 | 216 | 39 | |
| unit tests | 150 | 85 | 62 | 114 | 64 | |
| cells and LEF | 5 | 0 | 0 | 0 | 0 | |
| LEF and pin access in OpenROAD | 20 | 13 | 8 | 14 | 8 | |
| device studies | 25 | 18 | 18 | 21 | 21 | |
| extraction and characterisation | 600 | 2,651 | 1,331 | 3,201 | 462 | 238 on 2 cores and 264 on 8 (ke12_dff_1 CLK to Q_N) |
| slice placement | 10 | 11 | 11 | 13 | 11 | |
| signoff ke12 | 600 | 1,864 | 952 | 2,072 | 315 | 148 on 2 cores and 209 on 8 (a sampling search, with two or more sharing each core) |
| characteriser tests | 60 | 92 | 53 | 105 | 47 | |
| time step tests | 300 | 684 | 419 | 725 | 305 | 197 (the sampling bench's two searches at 5 ps, one after the other in one worker) |
| Liberty chain check | 40 | 18 | 9 | 18 | 9 | |
| whole of `.ci/run`, from `time` | 1,960 of the 6,410 | 5,636 | 2,987 | 6,533 | 1,317 | |

The 2-core run passed in 2,987 s of `make check`, 49.8 minutes, within the 60-minute limit and over the aim of 25 minutes. The 8-core run passed in 1,317 s, 22 minutes against the aim of 10 (a last 8-core run at ea52f71, with comments and notes changed only, passed in 1,267 s), and its processor time is higher than the 2-core run's because eight sessions side by side slow each other. Characterisation and sign-off are nearly four fifths of the processor time, each at three to four and a half times its allotment, and the step tests are at more than twice theirs, so the library alone needs about 94 minutes of processor time where the plan gives it 33. The stages still to come have 74 minutes of allotment, so the whole plan would take about 84 minutes on 2 cores at these rates, and CI cannot hold the datapath until these stages come down. Each overrun stands on `signoff/pending`. No single session bounds a stage on 8 cores (the longest, 264 s, is under the characterisation's 400 s of processor time over 8), so none was split.

The step tests printed their largest moves at half the step: 0.008 ps (dlytrim_balance), 0.004 ps (slice_tap_spread), 0.208 ps (the setup and hold searches at their first point, hold with D rising) and 0.144 ps (the sampling bench at code 0), each under 0.25 ps.

### At ff0f603

After the sampling bench took both prior states (sixteen searches a corner, and a step test of four searches at each step beside two in the stacked slices) and ke12_dlytrim_1 was redrawn, `bash .ci/run` on a fresh clone of ff0f603 with an empty HOME, pinned to six cores (`taskset -c 2-7`), passed in 1,882 s of `make check`. A 2-core run of the same commit beside it was spoilt: a sign-off process of an earlier run that had been stopped wrote its report into the new clone's `build/signoff/ke12` as it ended, and the new sign-off refused the folder, and the same earlier run's sampling bench shared its two cores during the characterisation. A 6-core run of badb169, the bench without the redrawn stage, passed in 1,917 s.

| stage | allotment (s) | processor, 6 cores (s) | wall, 6 cores (s) |
|---|---|---|---|
| release build | 150 | 214 | 51 |
| unit tests | 150 | 106 | 57 |
| LEF and pin access in OpenROAD | 20 | 12 | 7 |
| device studies | 25 | 18 | 18 |
| extraction and characterisation | 600 | 3,265 | 608 |
| slice placement | 10 | 13 | 12 |
| signoff ke12 | 600 | 2,794 | 557 |
| characteriser tests | 60 | 129 | 64 |
| time step tests | 300 | 1,125 | 463 |
| Liberty chain check | 40 | 22 | 10 |

85fdb06 passed on six cores in 1,738 s of `make check` (characterisation 3,387 s of processor time, sign-off 2,721 s, step tests 881 s). Its 2-core run (`taskset -c 0,1`), started beside the 6-core one, took 4,057 s, 67.6 minutes, with the 6-core run sharing the machine: its characterisation took 3,451 s of processor time and 1,753 s of wall time.

Sign-off's sampling bench took 436 s at tt and 428 s at ss on six workers a corner. The step tests' sampling test ran its three groups side by side on two workers each: 109 s at the bench's step, 185 s at half of it and 49 s in the stacked slices. It now halves two of the four searches (a rising D holding the old value and a falling D holding the new one, the two that moved most) and runs three at the bench's step, five search-lengths fewer, because at these rates a 2-core run would have come within about a minute of the 60-minute limit.

### At add9170, alone on two cores

`bash .ci/run` on a fresh clone of add9170 (the code of 85fdb06), pinned to two cores with `taskset -c 0,1` and nothing else on them, passed in 3,134 s of `make check`, 52.2 minutes, within the 60-minute limit. Work pinned to the other six cores ran beside it (a characterisation and short ngspice runs), so memory was shared, and a cargo build that was not pinned ran for about a minute during its release build.

| stage | allotment (s) | processor, 2 cores (s) | wall, 2 cores (s) |
|---|---|---|---|
| release build | 150 | 220 | 120 |
| unit tests | 150 | 107 | 76 |
| cells and LEF | 5 | 0 | 0 |
| LEF and pin access in OpenROAD | 20 | 17 | 10 |
| device studies | 25 | 16 | 16 |
| extraction and characterisation | 600 | 2,699 | 1,359 |
| slice placement | 10 | 9 | 9 |
| signoff ke12 | 600 | 2,185 | 1,117 |
| characteriser tests | 60 | 85 | 54 |
| time step tests | 300 | 557 | 327 |
| Liberty chain check | 40 | 14 | 7 |

In sign-off the sampling bench ran its sixteen searches a corner in 747 s of wall time at each corner, both corners side by side on the two cores, while sign-off's own logic and arcs checks ran beside them (992 and 1,023 s of wall time). The step tests' sampling test took 161 s, its three groups on one worker each.

The slow-clock setup bench (dff_slow_clock) came after this run. It runs two setup searches a corner at 0.5 ns clock transitions in sign-off, about 35 s of processor time for both corners in `signoff sim` on six cores.

### At 3f7c1b7, alone on two cores

The same run on a fresh clone of 3f7c1b7, with the slow-clock bench, passed in 3,540 s of `make check`, 59.0 minutes, just within the limit. Nothing else ran on the machine but a short cargo build on the other cores during its step tests, yet the characterisation, whose method had not changed, took 3,016 s of processor time and 1,518 s of wall time, 12% more than at add9170, so the same work varies by about a tenth from run to run here. Sign-off took 2,403 and 1,228 s, and the step tests 865 and 475 s. The step tests then ran every bench and search at its own step as well as at half of it: the sampling test's three groups took 210 s and the other step tests, with the slow-clock bench's four searches, 260 s.

The step tests now take each bench's figures at its own step from sign-off's run in the same `make check` (`build/signoff/ke12/spec`, where each bench's log holds its printed figures), and simulate only the halved step. Sign-off's figures and the tests' own runs at the bench's step had agreed to every printed digit in both runs above (dlytrim_balance 58.7728 ps, slice_tap_spread 60.3907 ps, the sampling bench's 47.0687 and 24.9918 ps). The sampling test runs its halved searches and then the stacked slices, each on every core. On the build of that run, pinned to two cores, the sampling test took 125 s and the other step tests 175 s.

## Where the time goes

Every ngspice deck of the library, sign-off's included, now selects the KLU solver, which gave the same delays, setups and holds to the last printed digit. The characterisation's sessions took the times below in the 8-core run at 5ea2b6a, whose method and Liberty are those of the final commit. A session runs one ngspice thread, so its time is close to its processor time, though eight sessions side by side each run somewhat slower than one alone.

| sessions | count | session time (s) |
|---|---|---|
| ke12_dff_1 clock to Q and to Q_N | 4 | 888 |
| ke12_dff_1 setup and hold searches | 8 | 785 |
| ke12_pnor8en_1 arcs | 18 | 596 |
| ke12_dlytrim_1 arcs | 8 | 251 |
| ke12_dff_1 pulse widths, energy, leakage and D | 8 | 137 |
| ke12_pnor8en_1 leakage, 512 states a corner | 2 | 44 |
| every other session | 24 | 133 |
| all | 72 | 2,834 |

The characterisation at 76bbcd4 took 3,924 s. What was cut:
- KLU, at half to a quarter of the default solver's time on every deck.
- Settling from the measured drives. Each edge settles for 0.5 ns and ten time constants of the weakest drive, now the largest slope of a slow-corner transition table with a quarter added, in place of rough values up to three times larger. The two further ramps of every settling window were dropped for the combinational cells.
- Runs that end with their last measured phase, and leakage states set by altering the sources without a `reset`, which halved the 512 states of ke12_pnor8en_1.
- Setup and hold searches over a 0.85 ns bracket in 12 halvings (0.21 ps) with a step of a fifth of the faster ramp within 5 and 10 ps, in place of a 1.2 ns bracket in 14 halvings with a floor of 2 ps. The values moved by at most 0.27 ps.

What was tried and not kept, each on the extracted netlists:
- A step that follows the output's time constant rather than the ramp took about 40% less processor time and moved 47 internal energies past their 2%, ke12_inv_4's falling output at 0.01 ns into 0.56 pF from -4.92 to -7.50 fJ, because the input edge's current spike sets them. Breakpoints every 2 ps over each input edge brought that point back, but over the whole library they saved only 11% and left a transition and four energies past their bounds.
- A setup and hold trial that starts from an operating point with the old value stored, rather than from a first capturing edge, would be half as long or less. At tt it moved the falling-D setups by 5.7 to 7.9 ps and the falling-D holds by 3.5 to 5.8 ps, because an inner node of the latches settles over nanoseconds, so the history before the deciding edge is part of the figure.
- At tt, a search step of 10 ps at the fastest ramps moved setups and holds by up to 0.73 ps, and 25 ps at the slower ones by up to 2.5 ps (and one slow point by 102 ps). 5 ps moved none by more than 0.15 ps and is kept.
- Error-controlled steps (run M, at 6e16d6d with the change below, 8 workers). The arc, clock-to-output and energy decks read each charge from a 1 pF capacitor that a current-controlled source charges with the measured source's current, so that ngspice integrates it by its own method and steps; `meas integ` of the printed current is off by half a step of the current's jump wherever ngspice restarts by backward Euler at a breakpoint, which moved ke12_inv_4's input capacitance by 18% at a 50 ps step. With Gear integration (the trapezoidal rule's ringing spoils the leakage read at each window's end), `reltol=1e-4`, `chgtol=1e-18` and a largest step of 50 ps, the sessions took 1,755 s against 2,820 s, and every setup, hold, pulse width, capacitance and leakage stayed within its bound. 159 values at tt did not: transitions of 20 ps outputs under slow inputs (ke12_dff_1's Q_N falling at 1.5 ns and 1.3 fF, 21.4 ps in the file and 19.3 ps here), delays of ke12_pnor8en_1's rise by up to 2%, and internal energies near zero (ke12_inv_4's falling output at 0.65 ns and 3.6 fF, 0.061 fJ in the file and 0.111 fJ here). Against run H, the old method at half its step for five cells, all but two transitions agreed and 30 energies still did not.
- The energies near zero are the hard part. A run of the old method at a quarter of its step, on ten of the points above one at a time, gave 0.057 fJ for that ke12_inv_4 point, where the committed file holds 0.061 fJ (7% off) and ke12_inv_1's falling output at 0.65 ns and 1.3 fF 0.0214 fJ against a quarter-step 0.0197 fJ (9% off). These energies are the small difference of the short-circuit and coupling charges under a slow input, so their 2% needs a step of about 2 ps over the whole input ramp. The tightest error control tried, trapezoidal with `reltol=1e-5` and `chgtol=1e-19`, still left six of the ten points 1.5 to 10 times their bound away from the quarter-step values and took more than twice as long as run M's setting on the same points. No faster method can keep these values within 2% of the committed file or of a converged reference, so the characterisation's allotment cannot be met while this bound holds the committed file.
- The setup and hold searches under the same error control, trapezoidal with `reltol=1e-3`, `chgtol=1e-18` and a largest step of 50 ps, took a third of the time points on one trial and moved 65 of the 72 values by more than 0.25 ps, up to 9.1 ps. A first capture 2 ns long rather than 4 moved them by up to 8.9 ps, and a settling time of 0.7 ns after the deciding clock edge rather than 1.5 moved them by up to 31 ps at ss.
- Shorter low phases in the clock-to-output runs moved the flop's output energies by up to 3.5%, for the same reason as the preset trials.
- The sampling bench with 0.75 ns of settling after the deciding STOP edge in place of 1.5 ns (`signoff sim signoff/ke12.toml dff_sampling` on a scratch copy of 76b44dd, six workers): at tt the old-value instants moved by up to 0.45 ps (code 0, falling D: 42.859 ps against 42.412 ps), past the 0.25 ps that the step test allows, and at ss the passing end of code 0's rising D holding the old value failed, so Q does not always reach its rail within 0.75 ns there.

Sign-off's own checks are its own, and the project's benches in it are the larger part of its time: the sampling bench ran eight searches a corner on a netlist of five stages, two inverters and five flops, with 10 halvings (0.12 ps), in the runs above. It now runs sixteen, each instant with the slaves holding the old and the new value, in 11 halvings of a 240 ps bracket, and each run starts from an operating point rather than a storing STOP pulse, so it lasts 2.1 ns in place of 3.4 ns; by run length and count, sixteen searches cost about 1.3 times the eight. The step tests halve the step only where it matters most, by the rule that each test states: the delay decks and the setup and hold searches at tt, whose edges are the fastest, the searches at their fastest point only, and the sampling bench at trim code 0 at tt.
