Design review
=============

keslice draws a 16-slice time-to-digital converter on SKY130 from its own 12-track library (ke12), and the same RTL is placed and routed on ke12 and on sky130_fd_sc_hd for comparison. This table keeps every case in which the plan, as first written, would have given a wrong code, a false pass or a broken budget. For each case we give the fix that the plan now carries and the test or run that must show it.

So far the row template, the tech table, eight cells (ke12_inv_1, ke12_inv_4, ke12_buf_2, ke12_nor2b_1, ke12_dff_1, ke12_dlytrim_1, ke12_pnor8en_1 and ke12_tap_1) and the two slice blocks are built, extracted with resistance. A test that comes with a later part is marked "not built yet" with the key of its ``plan:`` row in ``signoff/pending``. A case is closed only when its test exists and passes, and its row is then removed from that list.

Plan review
-----------

R1 to R6 are graded serious and R7 to R9 moderate. R10 was found after the grading and carries no grade.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - STOP reached the samplers through ke12_inv_4 alone, so CLK fell when STOP rose. The samplers then captured on the falling STOP edge, after the START edge had passed every tap, and B read 0000 for a true 4. With one inversion from START to tap 0, the parity choice of Q and Q_N left every detector output low for every interval.
     - serious
     - STOP passes ke12_inv_1 and then ke12_inv_4. START passes ke12_buf_2 and the front dummy stage, so tap 0 follows START after two inversions and T[i] is Q on even taps and Q_N on odd taps. Not built yet (``plan:review:R1``).
     - Transistor-level code bench on the extracted datapath, checking B and HIT for known intervals with short and long STOP pulses. Not built yet (``plan:bench:code``).
   * - R2
     - With the flow's default flattening, 16 inverting stage modules, each sampled by its own flip-flop, became one clkinv_1 and two dfxtp_1 on sky130hd. ABC never selects ke12_dlytrim_1 or the nine-input ke12_pnor8en_1, and no tie cell appears without a constant, so the routed check fails.
     - serious
     - Each target has a leaf file that instantiates its cells directly. The leaves are kept through synthesis and marked dont_touch in OpenROAD. The A input of detector 15 is tied low by ke12_conb_1. Not built yet (``plan:review:R2``).
     - A test counts each cell kind in every synthesised netlist before placement (16 stages, 17 or more samplers, every ke12 row cell in the ke12 block). Not built yet (``plan:test:cell_count``).
   * - R3
     - A quarter of the ke12_inv_1 threshold (0.221 V at tt, 0.207 V at ss) is looser than the logic check, which holds an output within 10% of a rail (0.18 V and 0.16 V). A 0.42 um pull-down against a 0.42 um load gave 0.193 V at tt, which met the margin and failed logic. The threshold and the low level also came from two benches, while a row bounds one printed figure.
     - serious
     - One deck prints the threshold, the low level and the margin. The load is sized for 10% of VGND at ss as well (a 1 um pull-down gave 0.064 V at tt and 0.066 V at ss). ke12_pnor8en_1 is drawn with 0.99 um pull-downs against a 0.42 um load, 64.6 mV at tt and 66.7 mV at ss on the schematic. ``benches/pnor8en_levels.sp`` prints the threshold, the low level and the margin in one deck, and the margin row passes at tt (0.158 V) and ss (0.142 V), and at 0.156 V and 0.140 V after ke12_inv_1's nfet was trimmed to 0.71 um.
     - Row pnor8en_low_margin at tt and ss, which passes, and the logic check, which passes at both corners. The wide-load fault widens the load to 1.31 um in the generator and the schematic, the smallest 0.01 um step at which the margin at tt goes negative (-0.0019 V), and sign-off's faults check shows the margin row catching it. The first floor plan of ke12_pnor8en_1 could not take a load wider than 0.59 um, so the cell was redrawn with the load on a strip of its own at the right end, which draws clean up to 1.40 um.
   * - R4
     - Loading the combined models took 7.6 to 9.2 s per ngspice session, against about 0.1 s for one transient. With a session per table point and edge, both corners needed about 5,700 sessions, 101 min on 8 cores and 405 min on 2.
     - serious
     - Decks include the files of the corner's section directly, which gave the same delays on a test inverter (27.62 and 28.15 ps) in 0.41 s against 8.23 s. One session serves one cell, arc and corner and loops over points, edges, bisection steps and leakage states (about 150 sessions). ``doc/ci_budget.md`` keeps the stage times, core count, session count and load time. If the 2-core estimate passes 60 min, the comparison builds are measured at tt only, with that reason on their rows. Built in ``keslice char``: direct includes took 0.35 to 0.46 s a session against 8.14 s through ``.lib`` on this machine, and the four combinational cells need 44 sessions for both corners.
     - The CI log's stage times against ``doc/ci_budget.md``. In ``tests/char.rs`` a test counts the sessions of the library plan (44) and of a small run (2), and another holds the direct includes to the ``.lib`` form at one point (the same delay to 0.1%). Every deck now selects KLU, and each stage of ``make check`` prints its processor seconds beside the plan's allotment. ``keslice char`` still needs about five times its 600 s allotment, and the overrun stands on ``signoff/pending``.
   * - R5
     - The flipped slice mirrors the upright one, so the only tap wire that differs is the run between rows. For pins on tracks kA and kY the difference is 0.68 x \|11 - (kA + kY)\| um. At kA + kY = 11 removing the equal-length constraint changes nothing, and a two-track offset (1.36 um, about 0.14 fF on a 9 fF tap) moves the 29.65 ps stage by about 1.4%, which stays inside a 2% limit.
     - serious
     - Once the pins are placed, the difference and its spread are computed with the extracted tap load, the spread with equal lengths is measured, and the specification's limit is set between the two. If no limit fits, the fault is listed as a miss with its numbers. The pins are never moved to make the fault catchable. Built: the variants are now placed and routed apart rather than mirrored, ``keslice slice`` prints both cases, and the ``slice_tap_spread`` bench measures both. No limit fits, so the fault is a miss (``plan:fault:no_equal_length``).
     - The note under `Equal-length spread`_, the own row ``slice_tap_load_spread`` of signoff/ke12.toml, and ``doc/slice.md``.
   * - R6
     - At the first width ratio (2.58) a stage fell in 30.7 ps and rose in 28.6 ps, so the bins of a rising START alternate by 7.1%. A spread averaged over both START edges read about 0% and would pass a 10% alternation as well.
     - serious
     - tap_spread_pct is taken for a rising START, per slice and overall. The averaged tap_load_spread_pct is kept only for the load differences that the equal-length fault probes. Not built yet (``plan:review:R6``).
     - Both rows on the datapath, and the same figures for the two placed-and-routed builds in the comparison. Not built yet (``plan:figure:tap_spread_pct``, ``plan:figure:tap_load_spread_pct``).
   * - R7
     - An edge that reached no tap and one that passed the last tap both left every one-hot line low, so both read B = 0000, the code of one tap passed.
     - moderate
     - The A input of detector 15 is tied low, so over-range reads 15, and HIT is brought out for under-range. A bubble (T = 1111111010...) reads 14 for a true 7. This is a known limit of the two-input detector and stays listed as a miss. Not built yet (``plan:review:R7``).
     - Code bench with an edge before tap 0, at every tap and beyond the last, with the bubble case listed as a miss. Not built yet (``plan:bench:code``).
   * - R8
     - ke12_pnor8en_1 draws about 73 uA with one input high and 11 pA with none. A 100 ps integration window then adds about 13 fJ to a 16 fJ switching energy (a factor of 1.8).
     - moderate
     - The leakage of the state on each side of the input edge is subtracted from the supply energy. Built in ``keslice char``, which reads each side's supply current just before the edge and just before the next one.
     - The arcs check of ``signoff/ke12.toml`` on both Liberty files, which passes for ke12_pnor8en_1 at tt and ss. ``tests/char.rs`` holds the internal energy of Y's rising edge (A0 falling) at 0.05 ns and 5 fF at tt to a hand calculation: the extracted wiring on Y, the junctions of every drain and source on Y from the kit's model cards averaged over the swing, and the gate overlaps, charged over the swing from the low level to the rail. It gave 20.56 fJ against 21.45 fJ from 6.87 fF, and the 0.7 to 1.4 band would refuse the 13 fJ of static current that R8 describes.
   * - R9
     - An nfet gate capacitor alone loads a falling output more than a rising one. With code 3 equal to the fixed load, the fall to rise ratio moved by 1.27 between codes 0 and 3, about 12% at each end.
     - moderate
     - Each trim load is a complementary switch into an nfet capacitor paired with an equal pfet capacitor, and the four-code bench is run on the schematic before the layout is drawn. Built in ke12_dlytrim_1, and the bench was run on the schematic first.
     - Rows dlytrim_balance_code0 to dlytrim_balance_code3 at tt and ss. After the ratio and balance sizing (R12) they passed at both corners on the capacitance-only cell (at most 7.20% at tt and 6.94% at ss), and with the stage fingers' pfet contacts over the whole diffusion they pass on the cell extracted with resistance (at most 7.82% at tt and 7.14% at ss, doc/cells.md).
   * - R10
     - In the kit's dfxtp_1 a rising D is taken up to 28.5 ps before CLK and a falling D up to 63.5 ps before it at tt (62.3 and 151.9 ps at ss). Adjacent samplers on an inverting line see opposite edges, so an inv_1 line gave effective bins of 75 and 24 ps at tt (about half an LSB), while tap_spread_pct showed only the inverter's part.
     - not graded
     - ke12_dff_1 is sized so that its two sampling instants agree within a tenth of the stage delay at tt. The code bench's fine STOP sweep gives bin_dnl_lsb, the whole DNL. The flop is sized on the schematic (0.12 ps apart at tt), and the sampling bench (``keslice sampling``) measures the extracted cell. The code bench is not built yet (``plan:review:R10``).
     - Row dff_sampling_balance at tt and ss (an own row, from S1), which since R25 takes both prior states: 37.58% at tt and 56.76% at ss on the cell extracted with resistance, a listed miss (``ke12:spec:dff_sampling_balance``). The instants are also recorded with the flop's timing: ``keslice char`` writes them beside the setup tables of each Liberty file (13.7 ps apart at tt and 8.3 ps at ss in the committed files, at 0.1 ns transitions). The drawn flop's instants already miss bin_dnl (0.2 LSB) at tt and ss: with every slave holding the new value the rising-D and falling-D instants at code 0 lie 13.57 ps apart at tt (0.23 of the 58.75 ps stage) and 32.44 ps at ss (0.39 of 83.72 ps), and 19.41 ps (0.23) at ss with the old value held (``doc/cells.md``, "Prior state"). The row stays listed until the sampler is redrawn and the code sweep is built (``plan:figure:bin_dnl_lsb``).

Second review
-------------

A second pass over the plan found four more cases. Each entry gives the rule that the part must meet. S1 and S2 now have rows of the project's own configuration, and the parts that S3 and S4 concern are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - Case
     - Failing case
     - Rule once built
     - Status
   * - S1
     - No row bounds the difference between the sampler's rising and falling sampling instants, so alternate bins can differ widely and still pass. A balanced 50 ps line with a 35 ps difference gives bins of 85 and 15 ps (0.7 LSB), and the kit's difference grows by about 55 ps from tt to ss.
     - The two sampling instants of ke12_dff_1 agree within a tenth of the stage delay at tt and at ss, as a row of the project's own configuration. bin_dnl_lsb has a bound at every corner.
     - Row dff_sampling_balance (at most 10% of the code-0 stage delay, tt and ss) is in ``signoff/ke12.toml``. With both prior states (R25) it fails at tt (37.58%) and at ss (56.76%), a listed miss. The drawn flop's instants already miss bin_dnl at tt and ss (0.23 and 0.39 of the code-0 stage with the new value held, as under R10), and the row stays listed until the sampler is redrawn and the code sweep is built (``plan:review:S1``).
   * - S2
     - A delay stage whose trim has no effect, or acts in reverse, passes every row. All four balance rows even pass more easily with small loads.
     - The stage delay at code 0 and the trim step are stated. Own rows from the balance bench bound the smallest delay increase from one code to the next (positive, so a reversed trim fails) and the total trim range, at each corner.
     - Rows dlytrim_trim_step (at least 3 ps) and dlytrim_trim_range (at least 15 ps) are in ``signoff/ke12.toml`` and pass (7.2 and 25.6 ps at tt, 11.4 and 40.8 ps at ss). After the ratio and balance sizing the code-0 delay is stated in the cell notes, and the own row dlytrim_delay_code0 holds it at tt to 50 ps, the figure that the sizing reached. The last ``signoff run signoff/ke12.toml`` gave 49.0 ps at code 0 at tt (72.5 ps at ss), a smallest step of 7.0 and 10.4 ps and a range of 23.4 and 35.3 ps.
   * - S3
     - The high and low times of START are not stated. A short START pulse gives HIT low together with a code, and a short gap between measurements gives B = 15 instead of 4.
     - START stays high until STOP has sampled, and was low before that for at least the whole line delay at the slowest code and corner. The code bench runs at both limits.
     - Not built yet (``plan:review:S3``)
   * - S4
     - The comparison with the kit reports neither delay nor energy.
     - The comparison table gains mean tap delay, STOP-to-B delay and supply energy per conversion, measured by the same benches on all three builds.
     - Not built yet (``plan:review:S4``)

Repairs after the first cells
-----------------------------

Trying the project as a new user would (``make`` on a fresh clone, the committed views read into OpenROAD) found five more cases. U6 came from OpenSTA's reading of the flop's Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Test
   * - U1
     - OpenROAD refused ``lef/ke12_site.lef`` (``LEFPARS-1`` syntax error at ``CORE;``, then ``ODB-0292``), because lef21 wrote the site class with no blank before the semicolon, and every cell names that site. Sign-off reads LEF with its own parser, so CI did not see it.
     - ``src/lef.rs`` puts a blank before every closing semicolon that lacks one.
     - ``scripts/lef_read.py lef/*.lef`` in every run of ``make`` and ``make check`` reads the kit's technology LEF and every committed LEF in OpenROAD and fails on any warning or error of its reader and on any stated site or macro that was not created. ``tests/python/test_lef_read.py`` holds the old site file, a macro on an unknown site, a cut-off macro and a missing file to a failure.
   * - U2
     - With the site mended, the detailed router stopped on ``[ERROR DRT-0073] No access point for u_dly0/A (ke12_dlytrim_1)``. The project's own landing test passed that pin, so it was weaker than the router.
     - A sat between two met1 joins of Y, and the router takes a landing only where a minimum-width met1 wire can leave it in some direction. A wall moved beside A in 10 nm steps gave access with the wall 0.52 um to the west of the landing or 0.50 um above it. The narrow steps of the joins beside A and T1 now run from the contact below the pin's track to the contact above it, so A's column is free upwards. Pins, width and schematic are unchanged. The met1 shorts and spacing errors near ke12_dff_1 D and CLK and ke12_pnor8en_1 A0 to A6 came from the probe's set-up: with VPWR and VGND unconnected the router laid signal wires across the rails. With the supplies joined by ``global_connect``, three stacked rows of all six cells routed with no violation.
     - ``scripts/pin_access.py lef/*.lef`` in every run of ``make`` and ``make check`` places every row cell upright and flipped in four rows that share rails, between other ke12 cells and taps, puts a net on every signal pin, and runs OpenROAD's ``pin_access``. A pin without an access point, a pin missing from the log, an unparsed line, and any warning or error fail it, apart from one kit warning (``DRT-0349``) allowed by its exact text for the cut layers of the technology LEF. ``tests/python/test_pin_access.py`` holds the committed cells to an empty list of misses and a made-up cell whose pin is boxed in to a failure. The project's own landing test in ``tests/views.rs`` now also wants a 0.14 um met1 wire to leave each landing, and flags the old A.
   * - U3
     - ``keslice pitch`` took the largest distance from a cell's side to its diffusion off the latch-up distance, which LU.2 and LU.3 do not ask for, and gave 19.32 um where 29.90 um holds. ``tapcell -distance`` gives an in-row pitch of twice its value in a checkerboard, and without end caps the first tap of alternate rows landed 18.86 um from the row start.
     - The pitch is the largest whole number of sites for which half the gap between two taps' diffusions is within 15 um (29.90 um). ``doc/cells.md`` gives ``tapcell -distance 14.95 -tapcell_master ke12_tap_1 -endcap_master ke12_tap_1`` for the row-cell proof.
     - ``tests/views.rs`` holds the pitch, a pitch one site longer and a gap 10 nm past 30 um to a failure, and the tap's narrower diffusion in either order. ``tests/python/test_tapcell.py`` runs ``tapcell`` with those arguments on ten rows and holds every row's largest tap spacing to the pitch.
   * - U4
     - ``make`` failed on a fresh clone after 6 min 10 s with ``SIGNOFF FAIL ke12`` (no file ``build/lef/*.lef``), because the main job wrote the views into ``lef/`` and ``lib/`` while the rebuilt check compares them with ``build/``, which only ``make check`` wrote. CI runs only ``make check``.
     - ``make`` runs the stages of the check after its unit tests, and both write fresh views only under ``build/``. ``make views`` copies them over the committed ones.
     - ``make check`` is ``unit``, then every stage of ``make``, then the characteriser's tests, so CI runs what ``make`` runs. ``make`` on a fresh clone of this change (e6c0b35) with the locked files beside it ended with ``SIGNOFF OPEN ke12`` (11 checks passed, open routed, logic and spec, all on the pending list) and exit 0 after about 8.5 minutes.
   * - U5
     - The README named a package registry's host and listed ``keslice taps`` twice. ``keslice --help`` ended with "unknown command" and exit 1. ``keslice char`` printed nothing for four to five minutes.
     - The README is rewritten. ``--help`` prints the usage and exits 0. ``keslice char`` prints a line as each session ends (sessions done of all, cell, arc, corner, time).
     - ``tests/views.rs`` runs ``keslice --help`` and an unknown command, and the library's unit tests hold the progress line.
   * - U6
     - Setup and hold tables ended at 0.5 ns, but CLK and D accepted 1.5 ns; OpenSTA's extrapolated setups there were 67 to 129 ps optimistic.
     - CLK and D state max_transition 0.5 ns.
     - Row ``dff_slow_clock_setup``.

Third review
------------

A third pass read the plan and the next four work items against the cells as built, and reran each case on the extracted netlists. R11 and R12 are graded serious and R13 to R15 moderate.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Test
   * - R11
     - The sampling bench ramped D and CLK in 50 ps. In place a code-0 tap moves in about 68 ps, and ke12_inv_4 driving 18 CLK pins and the STOP wire gives about 90 ps at ss, and with those edges the difference of the instants moved from -2.8 to +1.9 ps at tt and from +14.5 to +22.0 ps at ss.
     - The sampling bench (``keslice sampling``, a deck until 474d65a) takes D from a ke12_dlytrim_1 stage at each trim code, driven and loaded as in dlytrim_balance. CLK first came from a ramp of the STOP driver's slew (90 ps at ss, 55 ps at tt), and now from STOP through ke12_inv_1 and ke12_inv_4 loaded as the STOP line. It prints the signed difference at each code, and the row takes the worst code over the code-0 stage delay.
     - Row dff_sampling_balance at tt and ss in every ``signoff run signoff/ke12.toml``. With the STOP line's CLK pins at the drawn flop's 2.67 fF, ``signoff sim signoff/ke12.toml dff_sampling`` gives 9.85% at tt and 11.21% at ss, a listed miss at ss, a listed miss (``ke12:spec:dff_sampling_balance``), and ``doc/cells.md`` gives both sizing sweeps.
   * - R12
     - No sizing holds the stage's balance over tt, ss and ff: the worst code is 3.8% at tt, 17.2% at ss (fall slower) and 23.5% at ff_n40C_1v95 (rise slower).
     - The balance is held at tt and ss and measured at ff. ke12_dlytrim_1's stage and switch strips were widened to 0.555 and 1.10 um (1.98 times), which centres the gap between tt and ss, and the cell was redrawn for them (``doc/cells.md`` gives the sweep).
     - Rows dlytrim_balance_code0 to code3 in ``signoff run signoff/ke12.toml``: at most 7.20% at tt and 6.94% at ss. At ff_n40C_1v95 ``signoff sim`` on a copy of the configuration with that corner gave 20.7 to 28.2% (rise slower), recorded in the cell notes for the datapath's stretch row.
   * - R13
     - The sampling bench timed a stage with an unloaded input (49.8 ps at tt), while dlytrim_balance gives 54.1 ps for the same stage in place.
     - The sampling bench builds the same line as dlytrim_balance and times the stage with CLK held low, as there.
     - The same run gives the code-0 stage 49.5 ps at tt in ``dff_sampling`` and 49.0 ps in ``dlytrim_balance``, whose line and loads are the same. The 1% between them is the two benches' time steps (2 ps against 1 ps).
   * - R14
     - The flop's clock-to-Q target came from a deck with a 50 ps rail-to-rail clock ramp, while the kit's figure (333 and 322 ps) is at a 0.05 ns 20 to 80% transition.
     - Both figures are read from the Liberty tables at 0.05 ns and 5 fF by ``scripts/compare_kit.py``.
     - ``scripts/compare_kit.py`` on the committed Liberty: 277.2 and 315.2 ps for ke12_dff_1 at tt against 331.5 and 320.6 ps for dfxbp_1, with the table in ``doc/cells.md``. Its tests in ``tests/python/test_compare_kit.py`` hold the interpolation to a hand calculation.
   * - R15
     - A slice narrower than one tap pitch can put its only tap at one end, leaving diffusion past the latch-up distance.
     - The slice model keeps both slice ends within the distance of the tap's diffusion, and keslice's answer check measures every diffusion of both variants from the tap again (``doc/slice.md``).
     - ``tests/slice.rs`` solves a slice with its tap held at site 0 and no latch-up constraints, and the check refuses it.

Fourth review
-------------

A fourth pass read the plan for the datapath against the cells, with ngspice runs on the schematic cells and a probe of the extraction that followed from it. R17 and R19 are graded serious and R21 moderate. The cases of that pass that concern the datapath (R16, R18, R20 and R22) come with it and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Test
   * - R17
     - Sign-off extracts with capacitance only unless a cell asks for resistance, which left every figure of the library fast: an 11-stage ring of extracted ke12_inv_1 ran at 681.4 ps against 772.6 ps with resistance at tt, and ke12_dlytrim_1 in its balance bench at 49.0 ps against 59.9 ps at code 0. A capacitance-only datapath would also make the STOP net one node, so its skew would read zero however it was drawn.
     - ``signoff/ke12.toml`` asks for ``parasitics = "rc"`` for the library, so every cell with transistors and both slice blocks are extracted with resistance, and ke12_tap_1 keeps ``"c"`` because Magic's resistance extraction can fail on a cell with no transistor. The Liberty files are characterised on these netlists and committed. The STOP net's resistors and stop_skew at each sampler's own CLK pin node come with the datapath (``plan:flow:tdc16_signoff``).
     - ``signoff run signoff/ke12.toml`` on the rc netlists, whose figures stand beside the capacitance-only ones in ``doc/characterisation.md``. ``keslice chain`` in ``make check`` sums the Liberty's delays along chains of extracted ke12_inv_1 and ke12_nor2b_1 against ngspice: the capacitance-only Liberty was 12.2 to 13.1% fast on the rc inverter chains, and the rc Liberty is within 4.2%.
   * - R19
     - The sampling deck ran at a 20 ps largest step, and at 2 ps the worst difference at ss moved by 1.18 ps on the schematic cells, more than the flop was short of its row. Its 13 further CLK pins were a number typed into the deck.
     - The largest step of every bench and search that finds an instant by halving, and of the delay benches, is stated in the deck or the code with the test that holds it. The sampling bench reads the CLK pin capacitance from the Liberty being built.
     - ``tests/steps.rs`` in ``make check`` runs dlytrim_balance (1 ps) and slice_tap_spread (2 ps) at half their step at tt, whose edges are the fastest, against sign-off's run of the same decks, and the characteriser's setup and hold searches at half theirs at the first point of each table (0.01 ns clock and data transitions, where the step is the largest fraction of the ramps) at tt, against the Liberty of the same run. ``tests/sampling.rs`` runs the sampling bench's code 0 at tt at 5 ps against sign-off's run at 10 ps, both edges, and since R25 a rising D holding the old value and a falling D holding the new one. Until 76bbcd4 the deck tests ran at both corners, the searches at every point of both corners and the sampling test at codes 0 and 3 at ss, where its largest move was 0.112 ps. The largest moves of the other tests were then 0.018 ps (dlytrim_balance), 0.004 ps (slice_tap_spread) and 0.220 ps (the setup and hold searches, at tt). In the 2-core CI run at 4becfd8 they were 0.008 ps (dlytrim_balance), 0.004 ps (slice_tap_spread), 0.208 ps (the searches' first points) and 0.144 ps (the sampling bench). With its own sessions and its 10 ps step the sampling bench gave 9.92% at tt and 13.50% at ss in the CI run at 4dd7dde, against 9.74% and 13.69% from the deck at 20 ps.
   * - R21
     - ``build/venv/bin/python`` is a link, and make reads the interpreter's own time, so the environment was older than its requirements on every run and every stage behind it ran again.
     - The Makefile makes the environment behind two stamp files, ``build/venv/.solver`` for the solver's requirements and ``build/venv/.pytest`` for the tests. ``scripts/preflight`` checks the tools, kit and flow before the first stage.
     - On a fresh clone of 4e2c04a with an empty HOME and only PATH, PDK_ROOT and FLOW_HOME set, ``make`` ended ``SIGNOFF OPEN`` with exit 0. Its environment targets run again in the same clone found ``build/venv/.solver`` up to date and made no environment, and ``make`` with ngspice taken off PATH stopped in under a second naming it. ``doc/ci_budget.md`` gives the runs. A whole second ``make`` was not run.

Later review
------------

A later pass stacked the extracted slice blocks and ran the datapath's boundaries on them. R25 concerns the cells and is listed here; the cases of that pass that concern the datapath and its benches come with them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Test
   * - R25
     - In a stack of the rc slice blocks at tt and code 0, sampler 8 decided 8.3 ps sooner with its slave preset to the new value than with it holding the old one. The sampling bench stored the old value with a STOP pulse 0.85 ns before the deciding edge, so it measured only one history, and that pulse had not settled.
     - ``keslice sampling`` finds each instant with every slave holding the old value and the new one, set by ``.ic`` on every node of the slave's storage nets in an operating point with CLK low, and dff_sampling_balance is the largest spread of a code's four instants. The drawn flop then misses the row by far: 37.58% at tt and 56.76% at ss in the CI run of ff0f603, leaning 8.5 to 17.9 ps at tt. On the schematic a clocked-inverter slave input fed from MA cuts the lean to about 2 ps (doc/cells.md, "Topologies on the schematic"); the redrawn flop is still to come (``ke12:spec:dff_sampling_balance``).
     - ``tests/sampling.rs`` halves the step at code 0 at tt for a rising D holding the old value and a falling D holding the new one, the two that moved most when all four were halved in the CI run of ff0f603 (0.203 and 0.209 ps), and holds the bench's lean for a falling D (-17.42 ps) against the same flop in three stacked rc slice blocks (-17.34 ps), within half the bench's figure, which a swapped state would miss by twice the figure. Tests of the spread, the lean and the stage delays' agreement take unequal values in both orders and a value just past each limit.

Equal-length spread
-------------------

R5 needs the numbers that decide whether the no-equal-length fault can be caught. ke12_dlytrim_1 has its A pin on track 5 and its Y pin on track 3, so a tap column on the pins' own tracks would differ by 0.68 x \|11 - 8\| = 2.04 um between the variants. The slice model now routes each variant on its own, with jogs and column stubs where the lengths need them, so the variants are no longer mirror images. The delays were measured by the ``slice_tap_spread`` bench on extracted blocks, those of the answer without the constraint in a scratch copy (``doc/slice.md``).

The first equal-length answer met the lengths with a met1 jog of the stage's input beside its own output, and its spread (1.70%) was three times that of the answer without the constraint (0.60%). Three rules of the model now keep the stage's input-to-output coupling alike in both variants. With them the two cases differ by 0.10 points at tt and 0.06 at ss, under the 0.1 point scatter between two slices of one variant in the same bench, so no limit separates them and the fault is listed as a miss. tap_load_spread_pct stays at the 2% budget, which the own row ``slice_tap_load_spread`` holds for the slice blocks.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Pin tracks kA and kY of ke12_dlytrim_1
     - 5 and 3
   * - Run difference between upright and flipped slices on the pins' own tracks (um)
     - 2.04
   * - Tap wire difference without the equal-length constraint, from ``keslice slice`` (um)
     - 2.28
   * - Spread that it gives at 0.1 fF/um with the extracted tap load of 15.70 fF (%)
     - 1.45
   * - Extracted tap node wire of the committed blocks, upright and flipped (fF)
     - 5.879 and 6.154
   * - Spread measured with equal lengths, tt and ss (%)
     - 0.46 and 0.46
   * - Spread measured without the constraint, tt and ss (%)
     - 0.56 and 0.52
