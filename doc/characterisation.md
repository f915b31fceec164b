# Characterisation

`keslice char` writes `lib/ke12__tt_025C_1v80.lib` and `lib/ke12__ss_100C_1v60.lib` from the netlists that `signoff extract signoff/ke12.toml` leaves in `build/extracted`. Every cell with transistors and both slice blocks are extracted with resistance and capacitance (`parasitics = "rc"`), and ke12_tap_1, which has no transistor, with capacitance only. The schematic is never characterised. The corners are read from the specification's `signoff/ke12.limits.toml`, and `keslice views` then writes the `specify` blocks of the Verilog models from the typical file.

## Decks and sessions

Every deck includes the files of the corner's section of `libs.tech/combined/sky130.lib.spice` directly. For the ss corner the kit's typical passive files are swapped for the high ones that the corner names. Loading the models this way took 0.35 to 0.46 s a session against 8.14 s through `.lib`, in a one-resistor deck on this machine. A cargo test holds the two forms to the same delay at one point.

One ngspice session serves one cell, arc and corner, and runs every table point and both input edges with `alterparam` and `reset`. Each cell has one more session for the leakage of every input state, and each input that no arc switches (T0 and T1 of ke12_dlytrim_1) has one for its capacitance. With the ten sessions of ke12_dff_1 (below) that is 36 sessions a corner and 72 in all. Sessions run in a pool of as many workers as there are cores, each in its own folder under `build/char` with one ngspice thread. A failed measure, an ngspice error line or an output line that does not parse stops the whole run with the cell, arc and corner named. No session is limited by wall time. Each transient has a fixed end and a fixed largest step instead.

## Measurements

- Input edges are straight ramps. The slew index is the 20% to 80% time, so the whole ramp lasts the slew over 0.6, as the Liberty's `ramp` driver waveform states.
- Delays are taken at 50% of the swing and transitions from 20% to 80%. The tables are 7 by 7, slews from 0.01 to 1.5 ns and loads in geometric steps up to a maximum that suits the cell's drive (0.18 pF for ke12_inv_1, 0.12 pF for ke12_nor2b_1 and ke12_dlytrim_1, 0.04 pF for ke12_pnor8en_1).
- Each edge is given ten output time constants of the cell's weakest drive at the slow corner to settle, so that the states on both sides of it are static.
- Internal energy is the supply energy over the edge, less the leakage of the state before the input's 50% point and of the state after it, and less the load's CV2 when the supply charges the load. The leakage of each side is read from the supply current just before the edge and just before the next one. For ke12_pnor8en_1, whose static current differs by about seven decades between states, this is what keeps the switching energy clean.
- Input capacitance is the charge that the input source delivers over an edge, divided by the swing, at the third slew and load of the table with the other inputs in the arc's sensitising state.
- Leakage is the supply power at an operating point for every input state. ke12_pnor8en_1 has nine inputs, so its files hold 512 states.

## Arcs

| cell | arcs |
|---|---|
| ke12_inv_1 | A to Y, negative unate |
| ke12_nor2b_1 | A to Y (B_N high), negative unate; B_N to Y (A low), positive unate |
| ke12_dlytrim_1 | A to Y at each trim code, with `when` on T0 and T1, and an unconditional arc that takes, at every table point, the code with the largest mean of rise and fall delay |
| ke12_pnor8en_1 | A0 to A7 to Y (EN high, the others low), negative unate; EN to Y (every A low), positive unate |

ke12_tap_1 has no logic, so it has no Liberty.

## The flip-flop

ke12_dff_1 has an ff group (IQ, IQN, clocked on CLK, next state D), CLK to Q and CLK to Q_N arcs of type rising_edge on 7 by 7 tables, setup and hold of D against the rising CLK edge on 3 by 3 tables (clock transition by data transition, 0.01, 0.1 and 0.5 ns each), and the least high and low pulse widths of CLK.

- Clock to output: three clock edges capture 0, 1 and 0, so the second and third give the output's two edges. The load sits on the measured output only, and a session serves each output.
- Setup and hold: each value is found by 14 halvings of a fixed bracket (0.8 ns, which must pass, to -0.4 ns, which must fail), so it is resolved to 0.07 ps. The largest time step of a trial is a fifth of the faster ramp, within 2 to 10 ps, and `tests/steps.rs` holds it by running every setup and hold search of both corners again at half that step. The first clock edge captures the old value. For setup the data reaches 50% x before the deciding clock edge's 50%, and for hold the new value is held from the low phase and leaves x after that edge. A trial passes when Q lies within 10% of the rail that it must take or keep, 1.5 ns plus the slower ramp after the clock edge. A bracket whose ends do not pass and fail as they must stops the run with the cell, search and point named. One session serves each constraint and data edge.
- Pulse widths: the same search on the width of a CLK high or low pulse (50% to 50%) at a 0.1 ns clock transition, for both data values, keeping the wider. The narrowest pulse that the stimulus can draw is a triangle one ramp wide, and where even that passes, it is given as the width.
- The sampling instants of R10 are the setup values for a rising and a falling D at the middle point of the table (0.1 ns on both transitions). `keslice char` prints them and writes them as a comment at the top of the cell in each Liberty file.
- Leakage is read for every state of CLK, D and the stored value, each reached by a clock edge, as the mean supply current over the last 1.5 ns of a settled transient. One time point of a transient carries integration noise larger than the flop's leakage.
- CLK's capacitance is the charge over the second clock edge of the clock-to-Q session, and D's is read with CLK low so that the master's input switches.
- Energy follows the kit's convention. CLK carries the energy of its rising and falling edges with Q held (D equal to Q, the mean of both levels), and D carries the energy of its own edges with CLK low, when the master follows it. Both are tables of the transition alone, from a tenth session. The clock-to-output sessions measure the whole event of a clock edge that toggles the outputs, with the load on one output and the other unloaded, so both outputs' sessions see the same event. The held clock energy of the same slew is taken off each, and half of the extra energy at the smallest load is taken off each again, so that Q and Q_N added at any pair of loads count the toggle once. A cycle therefore costs CLK's two edges when Q holds, and D's edge, CLK's two edges and Q's and Q_N's entries when it toggles.

## Checks

`signoff run signoff/ke12.toml` simulates the arcs again (within 5% or 2 ps at a grid point), and the pin capacitances, three leakage states and the rise plus fall energy of each pin (within a factor of 1.35). Its rebuilt check compares the committed files with a fresh run under `build/lib`. A trial of sign-off's arcs check on hand-edited copies of the Liberty showed that its energy item for Q or Q_N compares Q's and Q_N's entries together with CLK's rising edges against its own simulation of the toggling events (103.7 fJ at tt in the last `signoff run signoff/ke12.toml`), so a Liberty that left Q_N without its share failed it. Three figures are compared with a hand calculation in `tests/char.rs`, and `tests/seq.rs` holds one CLK to Q delay of the tables to a second simulation written differently (PULSE sources and one transient), which agreed to 0.02%. `tests/seq.rs` also holds the energy of one whole cycle from the fresh Liberty at tt (0.1225 ns transitions, the third load on Q and Q_N) to the integral of the VPWR current over the same cycle of the extracted cell, within 20%, for a cycle in which Q holds and one in which D rises and Q toggles. On the committed flop the held cycle was 51.2 fJ from the Liberty against 47.7 fJ simulated, and the toggling cycle 102.9 fJ against 103.5 fJ. It also runs the bisection on made-up pass functions: an answer on the last grid point is found exactly, one half a step past it rounds to the passing side, and a function that never passes fails. The first is the A to Y delay of ke12_nor2b_1 into 0.05 pF against 0.69 RC, where R is 3/4 of VDD over the on-current from "NAND, NOR and Why NAND Wins", section "Why the NOR Is Slower to Rise". The measured fall was 1.16 times the estimate and the rise 1.20 times it, and the rise is 2.8 times the fall, so a factor of 2 or a swapped edge would fail the 0.6 to 1.6 band. The second is the input capacitance of ke12_inv_1 against gate area times Cox plus overlap, from the kit's oxide thickness and cgdo. The measured value was 0.91 times the estimate of 3.61 fF with the first 0.65 um nfet, and 3.38 fF against 3.73 fF (0.91 times) with the trimmed 0.71 um nfet. The third is the internal energy of ke12_pnor8en_1's rising Y (A0 falling) at 0.05 ns and 5 fF, against the charge that the supply puts on Y's own capacitance over the swing (wiring, junctions and overlaps from the extracted netlist and the kit's model cards): 20.56 fJ against 21.45 fJ.
