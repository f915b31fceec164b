# Characterisation

`keslice char` writes `lib/ke12__tt_025C_1v80.lib` and `lib/ke12__ss_100C_1v60.lib` from the netlists that `signoff extract signoff/ke12.toml` leaves in `build/extracted`. Every cell with transistors and both slice blocks are extracted with resistance and capacitance (`parasitics = "rc"`), and ke12_tap_1, which has no transistor, with capacitance only. The schematic is never characterised. The corners are read from the specification's `signoff/ke12.limits.toml`, and `keslice views` then writes the `specify` blocks of the Verilog models from the typical file.

## Decks and sessions

Every deck includes the files of the corner's section of `libs.tech/combined/sky130.lib.spice` directly. For the ss corner the kit's typical passive files are swapped for the high ones that the corner names. Loading the models this way took 0.35 to 0.46 s a session against 8.14 s through `.lib`, in a one-resistor deck on this machine. A cargo test holds the two forms to the same delay at one point.

Every deck selects ngspice's KLU solver (`.options klu`). On the decks of this library it gave the same setups, holds and pulse widths to the last printed digit as the default solver, and one clock-to-Q point of ke12_dff_1 at ss (0.01 ns into 0.12 pF at a 1 ps step) took 45.5 s of processor time against 96.7 s, with its delays, transitions and energies equal to every printed digit. The leakages of the operating points moved by up to 1.5%, the largest on the 0.03 nW state of ke12_pnor8en_1 with every input low.

One ngspice session serves one cell, arc and corner, and runs every table point and both input edges with `alterparam` and `reset`. Each cell has one more session for the leakage of every input state, and each input that no arc switches (T0 and T1 of ke12_dlytrim_1) has one for its capacitance. With the ten sessions of ke12_dff_1 (below) that is 36 sessions a corner and 72 in all. Sessions run in a pool of as many workers as there are cores, each in its own folder under `build/char` with one ngspice thread, and `keslice char` prints the sum of the sessions' times and the longest session at the end. A failed measure, an ngspice error line or an output line that does not parse stops the whole run with the cell, arc and corner named. No session is limited by wall time. Each transient has a fixed end and a fixed largest step instead.

## Measurements

- Input edges are straight ramps. The slew index is the 20% to 80% time, so the whole ramp lasts the slew over 0.6, as the Liberty's `ramp` driver waveform states.
- Delays are taken at 50% of the swing and transitions from 20% to 80%. The tables are 7 by 7, slews from 0.01 to 1.5 ns and loads in geometric steps up to a maximum that suits the cell's drive (0.18 pF for ke12_inv_1, 0.12 pF for ke12_nor2b_1 and ke12_dlytrim_1, 0.04 pF for ke12_pnor8en_1).
- Each edge is given 0.5 ns and ten output time constants of the cell's weakest drive to settle after the input ramp, so that the states on both sides of it are static. The weakest drive is the largest slope of a transition table against load at the slow corner in the committed files, with a quarter added (from 2 kohm for ke12_inv_4 to 26 kohm for the rise of ke12_pnor8en_1). The flip-flop keeps the 12 kohm and the two further ramps a phase that it had before, because its output energies moved by up to 3.5% with shorter phases: an inner node of its latches settles over nanoseconds.
- The largest time step is a twentieth of the input ramp, within 1 and 10 ps. A step that followed the output's own time constant instead, coarse for a fast input into a large load, took about 40% less processor time. It moved the falling-output energy of ke12_inv_4 at 0.01 ns into 0.56 pF from -4.92 to -7.50 fJ, though, and 46 other energies of such points past their 2%, because the current spike of the input edge sets them. Breakpoints every 2 ps over each input edge and the 0.1 ns after it brought that point back to -4.92 fJ, but the same scheme over the whole library left a transition and four energies past their bounds and saved only 11%, so the library keeps the ramp's step.
- Internal energy is the supply energy over the edge, less the leakage of the state before the input's 50% point and of the state after it, and less the load's CV2 when the supply charges the load. The leakage of each side is read from the supply current just before the edge and just before the next one. For ke12_pnor8en_1, whose static current differs by about seven decades between states, this is what keeps the switching energy clean.
- Input capacitance is the charge that the input source delivers over an edge, divided by the swing, at the third slew and load of the table with the other inputs in the arc's sensitising state.
- Leakage is the supply power at an operating point for every input state. The input sources are altered in place between states, because a `reset` cost more than the operating point. ke12_pnor8en_1 has nine inputs, so its files hold 512 states.

## Arcs

| cell | arcs |
|---|---|
| ke12_inv_1 | A to Y, negative unate |
| ke12_nor2b_1 | A to Y (B_N high), negative unate; B_N to Y (A low), positive unate |
| ke12_dlytrim_1 | A to Y at each trim code, with `when` on T0 and T1, and an unconditional arc that takes, at every table point, the code with the largest mean of rise and fall delay |
| ke12_pnor8en_1 | A0 to A7 to Y (EN high, the others low), negative unate; EN to Y (every A low), positive unate |

ke12_tap_1 has no logic, so it has no Liberty.

## The flip-flop

ke12_dff_1 has an ff group (IQ, IQN, clocked on CLK, next state D), CLK to Q and CLK to Q_N arcs of type rising_edge on 7 by 7 tables, setup and hold of D against the rising CLK edge on 3 by 3 tables (clock transition by data transition, 0.01, 0.1 and 0.5 ns each), and the least high and low pulse widths of CLK. CLK and D state a max_transition of 0.5 ns, the last index of the setup and hold tables, so that a timing tool flags a slower edge at either pin rather than extrapolate the tables past it.

The row dff_slow_clock_setup (`keslice slow-clock`) holds that range: OpenSTA reads the setup of a rising and a falling D (0.1 ns) at the slowest CLK transition that the Liberty accepts, and the characteriser's search gives it on the extracted flop, within 5% or 2 ps. `signoff sim signoff/ke12.toml dff_slow_clock` on the Liberty with the limit read it at 0.5 ns: 33.29 and 9.01 ps at tt and 30.59 and -9.67 ps at ss, both ways.

- Clock to output: three clock edges capture 0, 1 and 0, so the second and third give the output's two edges. The load sits on the measured output only, and a session serves each output. The run ends when the third high phase does, since nothing after it is measured.
- Setup and hold: each value is found by 12 halvings of a fixed bracket (0.5 ns, which must pass, to -0.35 ns, which must fail), so it is resolved to 0.21 ps, under the 0.25 ps that the step test allows. The largest time step of a trial is a fifth of the faster ramp, within 5 to 10 ps, and `tests/steps.rs` holds it by running the first point of each table (0.01 ns clock and data transitions, where the step is the largest fraction of the ramps) at tt, whose edges are the fastest, again at half that step. The first clock edge captures the old value. For setup the data reaches 50% x before the deciding clock edge's 50%. For hold the new value is set in the high phase before, about 3.7 ns ahead of the deciding edge, and leaves x after that edge. A new value that arrives shortly before the edge needs a later hold than the tables give. A trial passes when Q lies within 10% of the rail that it must take or keep, 1.5 ns plus the slower ramp after the clock edge. A bracket whose ends do not pass and fail as they must stops the run with the cell, search and point named. One session serves each constraint and data edge.
- Pulse widths: the same search on the width of a CLK high or low pulse (50% to 50%) at a 0.1 ns clock transition, for both data values, keeping the wider. The narrowest pulse that the stimulus can draw is a triangle one ramp wide, and where even that passes, it is given as the width.
- The sampling instants of R10 are the setup values for a rising and a falling D at the middle point of the table (0.1 ns on both transitions). `keslice char` prints them and writes them as a comment at the top of the cell in each Liberty file.
- Leakage is read for every state of CLK, D and the stored value, each at an operating point with the inner nets set near their levels in that state (`.nodeset`), so that the latches settle into it. A transient's settled end would carry the currents of nodes that still drift by a millivolt a nanosecond, which exceed the leakage.
- CLK's capacitance is the charge over the second clock edge of the clock-to-Q session, and D's is read with CLK low so that the master's input switches.
- Energy follows the kit's convention. CLK carries the energy of its rising and falling edges with Q held (D equal to Q, the mean of both levels), and D carries the energy of its own edges with CLK low, when the master follows it. Both are tables of the transition alone, from a tenth session. The clock-to-output sessions measure the whole event of a clock edge that toggles the outputs, with the load on one output and the other unloaded, so both outputs' sessions see the same event. The held clock energy of the same slew is taken off each, and half of the extra energy at the smallest load is taken off each again, so that Q and Q_N added at any pair of loads count the toggle once. A cycle therefore costs CLK's two edges when Q holds, and D's edge, CLK's two edges and Q's and Q_N's entries when it toggles.

## Comparison with the files it replaces

`keslice libdiff OLD NEW` compares two Liberty files, or two folders of them paired by name, place by place, and prints the largest difference of each table kind against its bound. Delays, transitions, setups, holds and pulse widths must lie within 1% of the old value or 0.5 ps, whichever is larger, and capacitances, energies and leakages within 2%. A value outside its bound passes only with `--reference REF`, a run of the old method at half its step, and only where the new value lies nearer the reference than the old one does. A place held by one file only, a table whose indices differ, or a file that does not parse fails the comparison.

The table below compares the files that the present method writes (run N, `keslice char --lib build/lib` in this tree on the commit that holds them) with those committed at 76bbcd4, with the reference from a build of 76bbcd4 whose largest step was halved to a fortieth of the ramp within 0.5 and 5 ps (run H, `keslice char` for ke12_inv_1, ke12_inv_4, ke12_nor2b_1, ke12_dlytrim_1 and ke12_buf_2 at both corners). The old files came from the default solver and the new ones from KLU, so the table also holds the two solvers against each other. The one energy outside its bound is ke12_buf_2's rising X at tt, 0.1225 ns and 3.1 fF: 14.85 fJ in the old file, 15.17 fJ in the new and 15.17 fJ at half the old step, so the old value was the one in error.

| kind | bound | largest difference (new - old) | of old value | place | values | outside | result |
|---|---|---|---|---|---|---|---|
| delay | 1% or 0.0005 ns | -0.00006670 ns | -0.109% | `ke12__ss_100C_1v60.lib: ke12_inv_1/Y combinational from A, cell_rise[4,2]` | 4116 | none outside | within |
| transition | 1% or 0.0005 ns | -0.0003514 ns | -0.754% | `ke12__ss_100C_1v60.lib: ke12_inv_1/Y combinational from A, rise_transition[4,2]` | 4116 | none outside | within |
| setup | 1% or 0.0005 ns | +0.0001709 ns | +1.737% | `ke12__ss_100C_1v60.lib: ke12_dff_1/D setup_rising from CLK, fall_constraint[3,2]` | 36 | none outside | within |
| hold | 1% or 0.0005 ns | +0.0002686 ns | +1.154% | `ke12__ss_100C_1v60.lib: ke12_dff_1/D hold_rising from CLK, rise_constraint[3,1]` | 36 | none outside | within |
| pulse width | 1% or 0.0005 ns | 0 ns | 0% | all equal | 4 | none outside | within |
| capacitance | 2% | -0.0000003500 pF | -0.011% | `ke12__ss_100C_1v60.lib: ke12_inv_1/A fall_capacitance` | 130 | none outside | within |
| energy | 2% | +0.0003273 pJ | +2.205% | `ke12__tt_025C_1v80.lib: ke12_buf_2/X internal_power from A, rise_power[4,3]` | 4172 | 1 outside, 1 nearer the reference | corrected |
| leakage | 2% | +0.0004396 nW | +1.492% | `ke12__tt_025C_1v80.lib: ke12_pnor8en_1 leakage_power when !A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!EN` | 1090 | none outside | within |

The reference run H took 1,829 s of processor time for its five cells. No such run was made for ke12_dff_1 or ke12_pnor8en_1, whose values all lie within their bounds. The comparison exits 0 with this reference, and fails without it on the one energy.

The files committed since then hold a redrawn ke12_dlytrim_1, whose stage fingers' pfet contacts now take the whole diffusion (doc/cells.md, "Resistance"). `keslice libdiff` of the files of badb169 against those of `make char views` in this tree (the char stage on 6 cores with the method unchanged) found every place of every other cell equal, and moved ke12_dlytrim_1 only: its delays by up to -4.2% (the code-3 rise at 0.01 ns into its largest load, 0.272 against 0.284 ns at tt), its transitions by up to -6.1%, and its internal energies near zero beyond their 2% (the code-0 fall at 0.0231 ns and 3.56 fF went from -0.156 to +0.016 fJ at tt). These are the cell's own change, not the method's, so no reference run was made.

## Checks

`signoff run signoff/ke12.toml` simulates the arcs again (within 5% or 2 ps at a grid point), and the pin capacitances, three leakage states and the rise plus fall energy of each pin (within a factor of 1.35). Its rebuilt check compares the committed files with a fresh run under `build/lib`. A trial of sign-off's arcs check on hand-edited copies of the Liberty showed that its energy item for Q or Q_N compares Q's and Q_N's entries together with CLK's rising edges against its own simulation of the toggling events (103.7 fJ at tt in the last `signoff run signoff/ke12.toml`), so a Liberty that left Q_N without its share failed it. Three figures are compared with a hand calculation in `tests/char.rs`, and `tests/seq.rs` holds one CLK to Q delay of the tables to a second simulation written differently (PULSE sources and one transient), which agreed to 0.02%. `tests/seq.rs` also holds the energy of one whole cycle from the fresh Liberty at tt (0.1225 ns transitions, the third load on Q and Q_N) to the integral of the VPWR current over the same cycle of the extracted cell, within 20%, for a cycle in which Q holds and one in which D rises and Q toggles. On the committed flop the held cycle was 51.2 fJ from the Liberty against 47.7 fJ simulated, and the toggling cycle 102.9 fJ against 103.5 fJ. It also runs the bisection on made-up pass functions: an answer on the last grid point is found exactly, one half a step past it rounds to the passing side, and a function that never passes fails. The first is the A to Y delay of ke12_nor2b_1 into 0.05 pF against 0.69 RC, where R is 3/4 of VDD over the on-current from "NAND, NOR and Why NAND Wins", section "Why the NOR Is Slower to Rise". The measured fall was 1.16 times the estimate and the rise 1.20 times it, and the rise is 2.8 times the fall, so a factor of 2 or a swapped edge would fail the 0.6 to 1.6 band. The second is the input capacitance of ke12_inv_1 against gate area times Cox plus overlap, from the kit's oxide thickness and cgdo. The measured value was 0.91 times the estimate of 3.61 fF with the first 0.65 um nfet, and 3.38 fF against 3.73 fF (0.91 times) with the trimmed 0.71 um nfet. The third is the internal energy of ke12_pnor8en_1's rising Y (A0 falling) at 0.05 ns and 5 fF, against the charge that the supply puts on Y's own capacitance over the swing (wiring, junctions and overlaps from the extracted netlist and the kit's model cards): 20.56 fJ against 21.45 fJ.

## Capacitance-only and rc netlists

Until 474d65a every cell was extracted with capacitance only. The tables below set the figures of those netlists beside the figures of the netlists with resistance, on the same layouts. The capacitance-only figures come from run C, `make` on a clone of 2fd3c66 with the locked files beside it, whose `signoff run signoff/ke12.toml` ended SIGNOFF OPEN. The rc figures come from run R, `signoff run signoff/ke12.toml` at 3d5e80b on the Liberty that `keslice char` wrote from the rc netlists (committed in bf5c1b3). Run R still ran the sampling deck at its 20 ps step, and the row's figure from `keslice sampling` is given after the table.

Both runs passed drc, lvs, pex, lef, liberty (85 of 85) and arcs (298 of 298). The wiring capacitance that pex reports is the same in both, because resistance extraction splits nets without adding capacitance.

| row | corner | limit | capacitance-only | rc |
|---|---|---|---|---|
| pnor8en_low_margin | tt | at least 0 V | 0.1561 V | 0.127 V |
| pnor8en_low_margin | ss | at least 0 V | 0.1402 V | 0.1223 V |
| pnor8en_static_leakage | tt | at most 2 % | 0.00031 % | 6.6e-05 % |
| pnor8en_static_leakage | ss | at most 2 % | 7.9e-05 % | 5.7e-05 % |
| dlytrim_balance_code0 | tt | at most 10 % | 3.13 % | 5.69 % |
| dlytrim_balance_code0 | ss | at most 10 % | 6.49 % | 5.23 % |
| dlytrim_balance_code1 | tt | at most 10 % | 6.22 % | 8.26 % |
| dlytrim_balance_code1 | ss | at most 10 % | 5.8 % | 5.04 % |
| dlytrim_balance_code2 | tt | at most 10 % | 6.87 % | 8.77 % |
| dlytrim_balance_code2 | ss | at most 10 % | 6.08 % | 5.44 % |
| dlytrim_balance_code3 | tt | at most 10 % | 7.2 % | 8.97 % |
| dlytrim_balance_code3 | ss | at most 10 % | 6.94 % | 6.42 % |
| dlytrim_trim_step | tt | at least 3 ps | 7.005 ps | 8.482 ps |
| dlytrim_trim_step | ss | at least 3 ps | 10.44 ps | 12.17 ps |
| dlytrim_trim_range | tt | at least 15 ps | 23.36 ps | 28.48 ps |
| dlytrim_trim_range | ss | at least 15 ps | 35.32 ps | 41.41 ps |
| dlytrim_delay_code0 | tt | at most 50 ps | 49.02 ps | 59.9 ps |
| dff_sampling_balance | tt | at most 10 % | 9.85 % | 9.74 % |
| dff_sampling_balance | ss | at most 10 % | 11.2 % | 13.7 % |
| slice_tap_load_spread | tt | at most 2 % | 0.46 % | 0.52 % |
| slice_tap_load_spread | ss | at most 2 % | 0.459 % | 0.506 % |
The dff_sampling row above is the deck's, at its 20 ps step. `keslice sampling`, which replaced it, gave 9.92% at tt (differences of +0.20, -2.22, -3.89 and -5.94 ps for codes 0 to 3 over a 59.9 ps code-0 stage) and 13.50% at ss (+11.46, +9.65, +8.36 and +7.08 ps over 84.9 ps) at its 10 ps step, in the sign-off of the CI run at 4dd7dde.

The stage's code-0 delay grew by 22%, which misses its own row of 50 ps. Its balance at tt grew to 8.3 to 9.0% at codes 1 to 3, past the 8% aim and within the row, and at ss it fell to 5.0 to 6.4%. The low level of ke12_pnor8en_1 with EN and one input high rose from 64.6 to 93.7 mV at tt and from 66.7 to 84.6 mV at ss, because the pull-down's resistance now adds to the ratio, while ke12_inv_1's threshold stayed at 0.883 and 0.828 V. The margin and the 10% of the logic check still hold.

`python3 scripts/compare_kit.py --cells` gives the figures below at a 0.05 ns input transition and 5 fF, from the committed Liberty of run C and of run R and from the kit's sky130_fd_sc_hd Liberty.

At tt_025C_1v80, each figure capacitance-only, then rc, then the kit's:

| ke12 cell | kit cell | delay rise (ps) | delay fall (ps) | slew rise (ps) | slew fall (ps) | energy (fJ) |
|---|---|---|---|---|---|---|
| ke12_inv_1 | inv_1 | 46.2 / 50.3 / 63.4 | 43.3 / 46.3 / 44.8 | 36.9 / 40.4 / 51.8 | 29.4 / 31.7 / 30.6 | 4.0 / 4.1 / 2.8 |
| ke12_inv_4 | inv_4 | 31.0 / 37.0 / 45.7 | 29.1 / 34.4 / 27.3 | 22.7 / 25.0 / 25.8 | 17.7 / 19.1 / 16.5 | 9.8 / 9.9 / 8.0 |
| ke12_buf_2 | buf_2 | 79.5 / 86.3 / 101.3 | 84.3 / 92.1 / 123.0 | 23.9 / 27.7 / 37.4 | 22.5 / 25.9 / 29.4 | 21.0 / 20.6 / 13.2 |
| ke12_nor2b_1 | nor2b_1 | 87.3 / 92.2 / 133.3 | 46.4 / 49.4 / 48.5 | 94.7 / 101.6 / 123.2 | 31.7 / 34.4 / 34.0 | 4.3 / 4.3 / 5.4 |
| ke12_dlytrim_1 | inv_2 | 53.6 / 60.2 / 49.9 | 46.7 / 50.3 / 32.7 | 49.3 / 63.2 / 32.3 | 37.3 / 46.7 / 20.2 | 30.2 / 30.1 / 3.9 |
| ke12_pnor8en_1 | nor4b_1 | 151.2 / 161.5 / 351.2 | 47.6 / 50.5 / 52.7 | 232.8 / 261.2 / 327.9 | 40.5 / 44.6 / 42.1 | 8.6 / 8.4 / 10.1 |
| ke12_dff_1 | dfxbp_1 | 277.9 / 308.4 / 331.5 | 305.1 / 344.1 / 320.6 | 84.6 / 104.9 / 64.1 | 55.6 / 64.7 / 41.7 | 14.2 / 16.0 / 8.0 |

At ss_100C_1v60, each figure capacitance-only, then rc, then the kit's:

| ke12 cell | kit cell | delay rise (ps) | delay fall (ps) | slew rise (ps) | slew fall (ps) | energy (fJ) |
|---|---|---|---|---|---|---|
| ke12_inv_1 | inv_1 | 55.5 / 59.8 / 87.7 | 59.4 / 62.6 / 72.5 | 45.0 / 49.2 / 78.7 | 41.6 / 44.9 / 55.0 | 3.5 / 3.5 / 2.6 |
| ke12_inv_4 | inv_4 | 37.8 / 43.7 / 62.1 | 40.6 / 45.5 / 44.5 | 24.7 / 27.7 / 38.2 | 20.9 / 23.0 / 21.6 | 8.4 / 8.4 / 7.3 |
| ke12_buf_2 | buf_2 | 111.4 / 118.7 / 174.2 | 112.9 / 121.8 / 227.9 | 33.5 / 37.6 / 62.9 | 33.2 / 37.0 / 54.8 | 16.6 / 16.8 / 11.2 |
| ke12_nor2b_1 | nor2b_1 | 112.2 / 117.4 / 216.9 | 63.9 / 67.2 / 79.5 | 126.1 / 133.6 / 207.1 | 46.3 / 49.7 / 62.0 | 3.6 / 3.6 / 4.6 |
| ke12_dlytrim_1 | inv_2 | 63.7 / 70.3 / 69.0 | 65.2 / 69.2 / 52.6 | 60.9 / 76.7 / 49.5 | 55.6 / 67.1 / 29.7 | 24.8 / 24.7 / 3.6 |
| ke12_pnor8en_1 | nor4b_1 | 219.8 / 230.3 / 617.9 | 65.4 / 68.2 / 86.6 | 335.0 / 367.2 / 570.3 | 61.0 / 65.9 / 79.1 | 7.4 / 7.3 / 8.5 |
| ke12_dff_1 | dfxbp_1 | 405.4 / 438.7 / 668.7 | 451.9 / 496.2 / 614.8 | 110.4 / 133.0 / 105.8 | 82.3 / 92.9 / 75.1 | 13.1 / 12.9 / 3.7 |

Every delay of ours grew, by 6 to 13% at tt and by 18 to 19% for ke12_inv_4. At tt the falls of ke12_inv_1 (46.3 against 44.8 ps) and ke12_nor2b_1 (49.4 against 48.5 ps) and the flop's clock to Q falling (344.1 against 320.6 ps) are now slower than the kit's, where they were faster, and at ss so is the fall of ke12_inv_4 (45.5 against 44.5 ps). Energies moved by 3% or less, apart from the flop's clock to Q at tt (14.2 to 16.0 fJ).

## Chain check

`keslice chain` sums the Liberty's delays along a chain of eight extracted stages of ke12_inv_1, and of ke12_nor2b_1 with B_N high, each stage loaded by the next and at the input transition that the Liberty gives it, and compares the sum with ngspice on the same chain. The first stage is driven by a 0.05313 ns ramp (20 to 80%) and the last by one more stage. Delays are read from the tables as OpenSTA reads them, bilinear inside the table and extrapolated from the end segments outside it. It prints the error of each chain, corner and input edge, each stage's figures, and the largest error, and it fails only when something cannot run. The error gates nothing yet.

| Liberty and netlists | tt inv_1 (rise, fall input) | tt nor2b_1 | ss inv_1 | ss nor2b_1 |
|---|---|---|---|---|
| capacitance-only Liberty on capacitance-only netlists (run C) | -2.23, -2.58% | +1.55, +0.66% | -3.86, -4.30% | -0.64, -1.46% |
| capacitance-only Liberty on rc netlists | -12.87, -13.05% | -5.72, -6.42% | -12.15, -12.62% | -6.24, -6.97% |
| rc Liberty on rc netlists (run R) | -1.77, -2.16% | +1.67, +0.83% | -3.60, -4.14% | -0.51, -1.25% |
| rc Liberty of the present method (run N), KLU in the chain decks too | -1.77, -2.16% | +1.67, +0.83% | -3.60, -4.13% | -0.51, -1.25% |

The second line shows what the capacitance-only Liberty got wrong on the netlists that now stand. The sums hide errors of opposite sign per stage: on the rc Liberty the first stage, driven by a straight ramp, reads 3.7 to 7.1% slow in the table and most later stages 3 to 6% fast.
