Design review
=============

The first review of the design worked concrete cases in ngspice on the combined tt models before any code existed
and found eleven failures. A second review (issue 10) added four more cases, and building the first cells brought
six of elvt's own. The cases from 22 to 55 were found while building: the repairs of the first review (issue 13),
transient steps (issue 14), the fit (issue 3), the hdll netlists (issue 15), the stack factor (issue 16), variation
(issue 17), the method's leakage (issue 6) and the release list (issue 7). The cases from 56 on come from the third
review, which measured the built project, from its repairs (issues 22, 23 and 24), from the timed paths (issue 25),
from the body-bias corners (issue 26) and from a repair of two pages (issue 37). The table gives each case once,
with its severity, the fix or the reason why there is none yet, and the test or run that covers it, or the issue
that will. Every item not built stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - No.
     - Case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - An off-current model built from the constant-current Vt and a swing read a few decades below it misses Ioff
       on its own fit lengths, by -16% to +86% for nfet_01v8 and about 100 times for pfet_01v8_hvt at
       L = 0.15 um.
     - high
     - Fixed. The model is anchored at the measured off point and holds the off region's gate, drain and body terms
       as local slopes between swept biases, interpolated in L only inside one model bin. It lies within 3.3% of
       fresh runs at 528 points at geometries that no fit used.
     - The ``devices`` bench of ``signoff/hd.toml`` (``ioff_worst_error_pct`` at most 5), ``tests/test_fit.py``
       and the ``dibl_sign`` fault.
   * - 2
     - The closed form of the stack factor with the chord body slope gives X = 10.4 against 13.5 direct for an
       nfet_01v8 two-stack at L = 0.15 um.
     - high
     - Fixed. The proven X is the numerical solution of the chain on the fitted model, with the junction currents
       of the inner nodes. The closed form is printed beside it with the off point's terms and listed where its
       conditions fail, as they did for 41 of 42 two-stacks.
     - The ``stack`` bench of ``signoff/hd.toml`` (``stack_worst_error_pct`` at most 10) and ``tests/test_stack.py``.
   * - 3
     - At nfet_01v8, L0 = 0.25 um and sigma = 5%, the variation term (1.5%) lies inside the Monte Carlo's half-width
       (2.4%), so the seed decides, and the lambda-for-lambda-squared fault passes.
     - high
     - Fixed. The proof point is chosen from the fits alone, with the term at least 1.5 half-widths and the thesis's
       bias at most 0.3, all in the unit of the mean, and with every drawn length inside one bin. It fell on
       pfet_01v8 at L0 = 0.16 um, sigma = 3 nm, where the mean lay at 0.973 of the Monte Carlo mean, inside, and
       I0 at 0.869, outside.
     - The ``variation`` bench of ``signoff/hd.toml``, ``tests/test_variation.py`` and the ``lambda_not_squared``
       fault.
   * - 4
     - A signed median of ln(elvt/kit) lets states at 3 times and at a third cancel. On the hd release list it
       reads +15% where the unsigned median error is 137%.
     - high
     - Built and measured, and not on main. The gate is e^(median abs ln ratio) - 1 at most 50% on each state's
       total written leakage, never signed. Over the release list on 2026-12-23 it read 124.4% in hd and 183.6% in
       hdll, with the method within 3.31% of direct runs on every state. The miss lies in the kit's tables. Their
       cell leakage does not scale with drive (hd inv_1 to inv_8 read 5.33, 4.25, 4.46, 4.53 and 6.05 pW), their
       state labels cross (hd a21oi_1 gives 2.709 pW at A1&A2&!B1 and 0.2865 pW at A1&A2&B1, where the models give
       0.287 and 2.727 pW), and hd nor4_1's states with D high and another input high leave out the n-well current
       of the pfet whose drain is Y. Landed, the comparison would fail CI on the reference itself, so it stands on
       ``signoff/pending`` as ``elvt:kit`` and is not eased or redefined.
     - The row ``elvt:kit`` of ``signoff/pending``, which ``elvt pending`` refuses once ``elvt kit`` exists.
   * - 5
     - A worker that keeps every plot grows by about 3.5 MB a transient point, far past the machine's memory over
       the release list.
     - high
     - Fixed. The engine destroys each plot once its vectors are read. make runs ``elvt leak`` once a library, the
       second after the first, with one worker a core, and elvt shares the states and arcs of all the cells among
       them.
     - ``tests/test_engine.py``, 200 transient points in one session growing by less than 50 MB.
   * - 6
     - The release budget took points to cost more than loads, though a load of the model library through
       ``.lib`` took 4.0 to 4.4 s and a nand3_1 transient point 0.24 to 0.43 s.
     - medium
     - Fixed. One loaded circuit carries slew, load and side inputs as parameters, and each arc of a cell under one
       side state is a job of its own. The decks take the model section's includes directly, which removes most of
       the load's cost. ``benchmarks/release.py`` times the release list from an empty and from a full cache, and
       the release page gives its figures.
     - ``tests/test_engine.py`` (200 points on one load) and ``benchmarks/release.py``.
   * - 7
     - Under forward body bias the source-bulk junction carries most of an nfet_01v8's source current, so a swing
       read from the source current is wrong.
     - high
     - Fixed. The sweep stores the channel current as the source current less ibs with ibs and ibd beside it, the
       fit refuses a sweep whose channel current reads a swing more than 5% from that of the source current less
       ibs under forward bias, and the proof compares channel with channel and total with total. ad, as, pd and
       ps stay 0 because the hd SPICE gives none.
     - ``tests/test_fit.py``, and the forward points of the device proof.
   * - 8
     - Doubling the length of one stacked transistor of nand3_1 moves no state by more than 0.034 pW, and a cache
       keyed on the deck's text would serve results from before the change.
     - high
     - Fixed. The cache key is the SHA-256 of the deck with every include expanded and the ngspice version, and the
       ``nand3_long_stack`` fault claims signoff's arcs item of nand3_1's B-to-Y fall, 46.84 ps against 38.2 ps.
     - ``tests/test_engine.py``, and the fault's entry in ``signoff/hd.toml``.
   * - 9
     - A reader that looks for hdll in the wrong folder, or a misspelt cell such as ``nadn3_1``, would list cells
       as missing twins and go on.
     - medium
     - Fixed in ``kit.py``. Each library resolves to existing files or stops with the path it tried, gzipped
       Liberty is read, and a misspelt, blank, repeated or malformed line of a cell list is an error. ``elvt twins
       --check`` names a cell that one library lacks and stops on one that neither holds.
     - ``tests/test_kit.py`` and ``tests/test_twins.py``.
   * - 10
     - In hd nor4_1 with all inputs high, the n-well junction holds the stack nodes near VPB, and the channel load
       line gives X = 10 against 44 direct.
     - high
     - Fixed. Each inner node's junction current enters its balance, X is taken on the channel current of the rail's
       device, and the closed form's misses are listed by chain. The two-stacks of hd nor4_1 give X = 45.1 from the
       model against 44.2 direct, and 9.49 from the channel line.
     - The ``stack`` bench of ``signoff/hd.toml``.
   * - 11
     - The states proof compared the written value with the same run and the same cache entry, so its error was
       zero by construction.
     - medium
     - Fixed. The proof builds each state's deck from signoff's header and netlist, uses no cache and reads the
       merged Liberty by ``when`` and ``related_pg_pin``. The written values are the method's, from the fitted
       model, so the proof holds the method to a fresh transistor run of every state.
     - The ``states_inv_1`` and ``states_nand3_1`` benches of ``signoff/hd.toml`` and ``tests/test_proof.py``,
       and the ``when_swap`` fault, which exchanges the when strings of nand3_1's states at 0.059 and 8.18 pW.
   * - 12
     - The floor of 1 pW lets almost any state pass. inv_1 at A low reads 0.225 pW, so a written value off by
       several times that still meets the bound.
     - high
     - Fixed. Every state must also meet the project's tighter bound, the ``state_worst_excess_fw`` rows of
       ``signoff/hd.toml``, whose floor is set by the measured solver noise (the leakage page, "The states
       proof"). The specification's row stays beside it.
     - ``benchmarks/solver_noise.py`` for the floor, ``tests/test_proof.py`` and the sign-off rows.
   * - 13
     - The comparison with the kit could gate on a different leakage from the one that the Liberty carries.
     - medium
     - Not built. The rule written on ``signoff/pending`` is that the gated median uses each state's total
       written leakage, and that ratios by pin serve only for diagnosis.
     - Issue 18.
   * - 14
     - The variation-aware leakage of a cell is neither defined for a cell nor checked.
     - medium
     - Fixed. The cell's mean takes a factor on each state's channel power at the rail of its leaking network,
       from each transistor's own lambda and, for a chain, the elasticities of the stack solution, and leaves the
       drain-to-bulk term nominal. It is written as ``elvt_mean_leakage_sigma_l``. A test copy's mean lay at 1.0007
       of its own Monte Carlo mean. The copy is inv_1, since nand3_1's 1,200 draws reach under 0.15 um.
     - The ``variation_cell_outside`` row of ``signoff/hd.toml``, and ``tests/test_variation.py``.
   * - 15
     - Devices fitted only at W = 1 um would carry the leakage of cells whose transistors have other widths.
     - high
     - Fixed for the cells of a list. The sweep and the fit take every (W, L) of the list's cells on its own key,
       and a width that was not swept is an error, never a scaled value. The release list's sizes come with it,
       and the device proof runs a width that no fit used inside one width bin (case 40).
     - ``tests/test_fit.py``, the sizes of ``make fit``, and the device proof at an unseen width.
   * - 16
     - OpenSTA 3.1 leaves out ``leakage_power`` groups whose ``related_pg_pin`` is the nwell pin VPB, and so loses
       most of the leakage of a state whose output is low.
     - medium
     - Fixed. The writer puts one group a state on VPWR, holding the sum of the pins that draw power, since the
       library's tap cells tie VPB to VPWR.
     - ``tests/test_sta.py``.
   * - 17
     - ngspice 45 stalls on some transient points at a breakpoint with a step of 1e-23 s.
     - medium
     - Fixed at its cause. Equal steps through a long hold drift in time until the stop time or a corner lies a few
       hundred units in the last place ahead, which ngspice can neither reach nor drop. The step control bounds tmax
       by the hold over 50, and 8,281 points that stalled on 128 runs before stalled on none. The retry on a longer
       hold stays as a net and its count is printed.
     - The timing page, the ``make lib`` of ``.ci/run`` and ``benchmarks/points.py``.
   * - 18
     - ABC's cell mapper refuses a library of fewer than three cell classes, and the first library has two.
     - low
     - Fixed by case 28. The hand-written mapping onto nand3_1 and inv_1 is gone.
     - ``make yosys``.
   * - 19
     - The hdll CDL gives ``m=`` other than 1 on 217 of its 332 cells (counted in the kit's CDL), which the reader
       does not expand.
     - medium
     - Fixed. A line with ``m=N`` becomes N instances of the kit's model. Signoff keeps ``m=N`` on one instance,
       and the two forms gave hdll nand3_2's states within 0.34%.
     - ``tests/test_netlist.py``, and the states proof of ``signoff/hdll.toml``.
   * - 20
     - Loading the models through ``.lib sky130.lib.spice tt`` took several seconds, and each further load in one
       process took about 5 s more, so a proof or a Monte Carlo that loads a deck per state or sample would slow
       with every load.
     - high
     - Fixed. ``kit.model_section`` reads the tt section of the combined library and the decks carry its lines,
       the same includes, whose load time stays flat. The engine page gives the measured times. The cache key still
       expands every included file.
     - ``tests/test_model_section.py``, and ``tests/test_engine.py``, whose sessions load this way.
   * - 21
     - Cell targets that make runs side by side all worked in ``build/run/0/``, and a relative run folder made the
       arc session's folder land inside the state session's.
     - low
     - Fixed. Run folders are absolute, and each cell works in a folder of its own below its worker's.
     - The ``make lib`` of ``.ci/run``.
   * - 22
     - ``elvt leak --kit sky130hdll --cell nand3_1`` ended in "the simulator has exited; start a new process",
       naming neither the cell nor the cause, and the worker could run nothing more.
     - medium
     - Fixed. The point that was loading fails with ngspice's own lines, grouped by fault, the failure names the cell
       and state, and the next load takes a fresh simulator from a private copy of the library. ``elvt leak`` reports
       a failed cell and goes on with the others. The hdll cells themselves now load, since the CDL is written as
       SPICE (case 41).
     - ``tests/test_engine.py``, with ``tests/cases/missing_model.spice`` in one process and in a pool of one and of
       two workers.
   * - 23
     - A cell named with the other library's prefix read as "sky130_fd_sc_hd__sky130_fd_sc_hdll__nand3_1 is not in
       ...".
     - low
     - Fixed. The name stops the command, naming the kit that holds the cell.
     - ``tests/test_kit.py`` and ``tests/test_cli.py``.
   * - 24
     - ``elvt sweep --device sky130_fd_pr__nfet_01v8_lvt --vsb 0,5`` simulated and stored a 5 V reverse body bias
       on a 1.8 V device.
     - medium
     - Fixed. A reverse bias above the flavour's supply and a forward bias past 0.55 V, the limit measured on the
       device sweep page, are refused before any run.
     - ``tests/test_device.py``, with cases at and just past each limit.
   * - 25
     - The writer left out a supply pin that read negative power, so a pin that sinks current did not lower the
       state's power.
     - low
     - Fixed. Each state's group holds the signed sum over the supply pins, and a state without net power is an
       error. inv_1 at ``!A`` is such a state, lower by 0.025 fW.
     - ``tests/test_liberty.py`` and ``tests/test_proof.py``, with hand sums in which VPB sinks.
   * - 26
     - Nothing stopped a row of an accuracy gate from standing on ``signoff/pending``.
     - medium
     - Fixed. ``elvt pending``, which ``make ci`` runs, fails on a ``elvt:proof:NAME`` row whose bench stands in a
       signoff configuration, on a signoff row of a specification fed by such a bench, and on ``elvt:kit`` once
       the comparison exists.
     - ``tests/test_pending.py``, which plants each kind of row on a copy.
   * - 27
     - Two sessions in one process that alternate would each run the circuit that the other had loaded last, since
       a session counted itself loaded until a failure.
     - high
     - Fixed. A session loads its deck again whenever the simulator's circuit is not its own.
     - ``tests/test_engine.py``, two dividers alternating in one process.
   * - 28
     - ABC never mapped onto the written Liberty, because a hand-written techmap put NAND and NOT gates on the cells.
     - medium
     - Fixed. The first cells hold nand2_1 and buf_1, which ABC's mapper needs, and ``yosys/map.ys`` maps with
       ``abc -liberty``. It placed two inv_1, one nand2_1 and two nand3_1 on ``tests/cases/design.v``.
     - ``make yosys``, which fails naming nand2_1 or buf_1 when the library lacks it.
   * - 29
     - hd nor4_2 ran for 868 s on its worker with nothing printed until it ended.
     - low
     - Fixed. ``elvt leak`` prints a line to stderr when a cell's states and each of its arcs finish, with the arc,
       its points and its grid, and make passes on each line as it comes.
     - The ``make lib`` of ``.ci/run``, whose log shows the lines.
   * - 30
     - cli.py held the per-cell flow beside the argument parser, and elvt had two Liberty readers and two readers
       of a subcircuit's ports, which could disagree on one file.
     - low
     - Fixed. The flow lives in ``flow.py``, one structured reader in ``liberty.py`` serves the kit's header, its
       functions and the proof's leakage, and the proof takes a subcircuit's ports from ``netlist.py``.
     - ``tests/test_liberty.py``, ``tests/test_kit.py`` and ``tests/test_proof.py``.
   * - 31
     - Every transient step was bounded by a twentieth of the ramp, at most 5 ps, over the whole window, so a point
       at 1.2 pF took about 10^4 steps, and a cell's arcs ran in series on one worker. hd nor4_2 took 861 s.
     - high
     - Fixed. Under the step control ``EDGES`` ngspice takes long steps in the holds, and ``elvt leak`` hands out a
       job for each arc under each side state, slowest first. nor4_2 on 8 workers took 241 s with jobs by arc
       alone and 29.5 s with both.
     - ``benchmarks/points.py`` (6.76 times the points a second on 2026-12-23), ``tests/test_timing.py`` and
       ``tests/test_flow.py``.
   * - 32
     - With long steps allowed, ngspice's default charge tolerance of 1e-14 C let one step cross a whole output edge
       of a small load, and the trapezoidal rule put energies up to 1,050 fJ off at 0.5 to 1.2 pF.
     - high
     - Fixed. The arc deck sets ``chgtol=1e-17`` and Gear's method, and every delay and slew lies within a quarter
       of the bound between points of the fine-step run.
     - ``tests/test_timing.py``, inv_1 at the grid's corners against ``FINE``.
   * - 33
     - The control of the first cells was itself up to 0.30 of the bound between points away from a converged
       fine-step run, at the smallest loads, where a 5 ps step meets a 10 to 35 ps output edge.
     - low
     - Fixed by case 32, which lies within 0.19 of it. ``FINE`` has converged, since halving its step moved nothing
       by more than 0.06.
     - ``benchmarks/points.py``.
   * - 34
     - The off current bends with Vds, so with the sweep's first four drain voltages a single drain slope missed
       by up to 32% at Vds 0.5 V, and interpolation between 0.1 and 0.9 V by up to 14%.
     - high
     - Fixed. The sweep takes fifteen drain voltages from 0.01 to 1.8 V, and the proof runs at 0.3 and 1.0 V.
     - The device proof.
   * - 35
     - Under forward bias a single body slope from the reverse biases missed by 40 to 53% at Vbs 0.3 V, and one
       from the forward biases by 12 to 18%.
     - high
     - Fixed. The body term is a local slope on each interval of the swept biases, at each drain voltage.
     - The device proof at forward Vbs 0.3 V.
   * - 36
     - A gate term linear in log over Vgs -0.1 to 0.2 V missed by 17% at Vgs -0.05 V on pfet_01v8 at
       L = 0.165 um, where a stack's upper device sits.
     - medium
     - Fixed. The model holds the swept gate voltages of the off region, -0.3 to 0.3 V in 10 mV steps.
     - The device proof at Vgs -0.05 V.
   * - 37
     - The channel current's own swing moves by 6 to 16% from Vbs 0 to forward 0.45 V on the nfets at every swept
       geometry, and by up to 6.5% on the pfets, so a rule holding the forward swing within 5% of the 0 V value
       fails on clean data.
     - medium
     - The fit holds the stored channel current to the source current less ibs instead, which catches the fault
       of case 7, and prints the largest move of the forward swing in its table. The issue's rule as written is
       not applied.
     - ``tests/test_fit.py``.
   * - 38
     - W = 1 um lies on the edge of two width bins of every flavour, so a search for the one bin that holds a
       geometry found two.
     - low
     - Fixed. A length is placed by the length ranges of the bins that hold its width, which agree there.
     - ``tests/test_fit.py``.
   * - 39
     - The hdll transistors carry sa = sb = 0.265 and sd = 0.28, which signoff keeps, and which halve an
       nfet_01v8's off current. A sweep without them fits other
       devices.
     - high
     - Fixed. A geometry is keyed by its stress terms as well as W and L, the sweep takes each stress set of the
       cells at the lengths of W = 1 um, and the device proof runs the hdll set at lengths that no fit used.
     - The device proof (144 stressed points), and ``tests/test_hand_leakage.py``, where hdll inv_1 at ``!A`` draws
       0.101 pW with the terms and 0.225 pW without.
   * - 40
     - A width that no fit used could not be predicted, since a fit is never scaled across a width.
     - medium
     - Fixed inside one width bin. The sweep takes five widths across the bin that holds W = 1 um from below, and
       the model interpolates in W on the current a unit of width, never across a bin edge.
     - The device proof at W = 0.719 um, and 0.637 um for nfet_01v8_lvt.
   * - 41
     - The hdll CDL names its models without the library prefix and gives ``topography=normal``, so ngspice could
       not load an hdll cell at all.
     - high
     - Fixed. ``netlist.py`` writes each CDL cell as SPICE in the form that signoff simulates, and
       ``signoff/hdll.toml`` signs off the hdll first cells.
     - ``tests/test_netlist.py`` and ``signoff run signoff/hdll.toml``.
   * - 42
     - On nor4_1, signoff's rise delay from A at a grid point (slew 92 ps, 4.95 fF) reads 318.6 ps against the
       table's 305.6 ps, 4.1% of its 5%, and hdll nor4_1 from B 3.1%. The pfet stack's inner nodes start where the
       arc deck's earlier edge left them, and signoff's run starts from a slower state.
     - medium
     - Fixed. ``timing.ArcRunner`` runs each input edge in a transient of its own from the DC state that the side
       inputs give, so no edge starts from another's history. The arc deck ramps its input once, so a run no longer
       simulates the start of a return edge that nothing reads. In the fresh-clone run of ``.ci/run`` on 2026-12-23
       after the change, hd nor4_1's rise delay from A reads 318.5 ps at that point in both.
     - ``signoff run signoff/hd.toml``, arcs item nor4_1 A-Y rise.
   * - 43
     - ngspice resolves a voltage source's branch current only to about 1e-18 A, in steps of 2^-59 and 2^-58 A,
       so the rail current of a deep hvt stack read as 1.7e-18 A or as a negative current.
     - high
     - Fixed. The direct run reads BSIM's own drain current of the rail's devices, which agrees with the branch
       current to 11 digits on an nfet two-stack.
     - ``tests/test_stack.py``.
   * - 44
     - The inner nodes of hvt stacks sit a few mV to a few uV from the rail, below the sweep's smallest biases, and
       linear or log-linear interpolation of the junction current there put X for a three-stack 23% to 51% off.
     - high
     - Fixed. The sweep takes reverse biases of 2 and 10 mV and drain voltages of 10 and 25 mV, and the junction
       current follows a monotone cubic through 0 A at 0 V.
     - The stack proof.
   * - 45
     - Chains whose rail current lies under about 1e-16 A carry less than any written figure can show, and the
       model misses the deepest of them by more than 10%: the pfet_01v8_hvt three-stacks at L = 0.215 and 0.30 um
       by -11.5% to -12.1% and hd nor4_1 with all inputs high by -11.5%, each with 1e-19 A or less at the rail.
     - medium
     - Fixed by case 65. The proof had held to the bound only the chains whose direct rail current passed a floor
       of 5.56e-17 A. The cause was the model's channel term under 10 mV, and with it repaired every chain is held
       to 10% with no floor.
     - The ``stack`` bench of ``signoff/hd.toml`` and ``tests/test_stack.py``.
   * - 47
     - ngspice settles a node only to within reltol times its voltage, so the inner nodes of a pfet chain with its
       rail at 1.8 V stopped up to 1.5 mV past the rail, and a four-stack read 300 times its converged current.
     - high
     - Fixed. The chain deck puts the rail at 0 V for pfets too, with the output at minus the top voltage.
     - ``tests/test_stack.py``, a real run of hd nor4_1 with all inputs high.
   * - 48
     - Under ngspice's default abstol of 1 pA each step of the sweep's dc gate sweep stopped 3% to 4% short of the
       converged off current, which the device proof could not see, since it runs the same sweep.
     - high
     - Fixed. The sweep deck sets ``abstol=1e-30``. Off-region currents moved by a median factor of 0.970 to 0.974.
     - ``tests/test_stack.py``, where the fit at the direct Vx meets the direct stack current within 3%.
   * - 46
     - A drawn length under 0.15 um falls outside every model bin and fails to load, so a proof point near the
       minimum length loses samples, and a point whose draws cross a bin edge samples two fits.
     - medium
     - Fixed. A point qualifies only when L0 plus and minus 3 sigma and every drawn length of seed 1 lie inside one
       bin, and a failed deck fails the proof rather than shrinking the count.
     - ``tests/test_variation.py``.
   * - 49
     - The leakage of a state from the fitted model cannot take its node voltages from the switch level. An on
       pfet passes a low level only to a threshold above ground and an on nfet a high level only to a threshold
       under Vdd, and a first try that took those nodes at the rail missed hd nor4_1 by up to 14 times and hd
       nand3_1 by 38% against direct runs.
     - high
     - Fixed. The fit keeps the swept gate axis up to 1.8 V, at 50 mV steps above the off region, and the sweep
       takes reverse biases up to the supply, where the source of such an on device sits. ``leakage.py`` solves
       every loose node of the cell by current balance with that model, and the method's states lie within 3.3%
       of the direct runs in the first cells of both libraries.
     - ``tests/test_leakage_method.py``, the ``states`` benches of ``signoff/hd.toml`` and ``signoff/hdll.toml``,
       and the check of every state in ``elvt leak``.
   * - 50
     - The drain-to-bulk term read as one table of junction plus gate-induced current, linear in log between drain
       voltages 0.3 V apart, put hd nor4_1's states with D low 6.2% over the direct runs. The junction current
       dominates at 1.2 V and the gate-induced current tenfold more at 1.5 V, so their sum bends between the two.
     - high
     - Fixed. The fit keeps the two parts as separate tables, and the sweep steps 0.1 V from 1.2 to 1.8 V. The
       same states now lie within 0.52%.
     - ``tests/test_leakage_method.py``, and the ``states_nor4_1`` benches.
   * - 51
     - A node a few nanovolts from its rail, such as an output held by an on device, keeps its offset only to the
       rail's rounding of 2e-16 V, a share of 1e-8 of the offset, and the Newton solution stalled there.
       A line search on the balance shares also stalled a node whose share stays at 1 until it nears the
       threshold at which an on pfet starts to pass.
     - medium
     - Fixed. Each node is held as a rail and an offset from it, the step is capped at 0.1 V with no line search,
       and the balance bound is a share of 1e-6 of the currents through the node.
     - ``tests/test_leakage_method.py``.
   * - 52
     - With the release list built, a project folder of over 3 GB gets fault copies that lack the built files of
       over 1 MB, so three fault builds found no sweep or fit and failed, which signoff counts as no catch.
     - high
     - Fixed. Each ``[[fault]]`` of ``signoff/hd.toml`` names the sweeps or fits that its build and its rows read in
       ``needs``.
     - The ``faults`` check of ``signoff/hd.toml``.
   * - 53
     - The rise slews of o22ai with the side state ``A1&!A2&!B1`` read up to 4.9% under signoff's runs, hd o22ai_4
       B2 to Y between grid points at 77.45 ps against 81.46 ps, the nearest of the release list's 1,649 timing
       items to the bound of 5%. The same arcs of o22ai_1 read 4.4% under at a grid point.
     - medium
     - Fixed with case 42. The rise edge had started from the node that the preceding fall left. In the
       fresh-clone run of ``.ci/run`` on 2026-12-23 after the change, hd o22ai_4 B2 to Y reads 81.44 ps against
       signoff's 81.46 ps, and o22ai_1 A1 to Y 92.72 ps against 92.73 ps. The worst delay or slew items of that
       run are 0.423 of the bound in hd (o22ai_2 A1 to Y fall between grid points) and 0.483 in hdll (o22ai_1 A2
       to Y fall between grid points).
     - The ``arcs`` check of ``signoff/hd.toml`` and ``signoff/hdll.toml``.
   * - 54
     - With a run for each edge, ``benchmarks/release.py`` on 2026-12-23 took 71.9 s to rebuild the release list from
       a full cache, past the budget of 1 minute on 8 cores. A profile of hd nand3_1's rebuild put about half of its
       leak step in reading npz cache entries and a seventh in expanding the model library for each session's key.
     - medium
     - Fixed. The cache keeps each entry as a pickle of the dict of vectors, and a worker keeps each included file's
       expansion with the stamps of every file under it. The next run of the benchmark took 46.6 s from a full cache.
     - ``benchmarks/release.py`` and ``tests/test_engine.py``.
   * - 55
     - The ``rise_power`` tables of hd buf_1 dipped along a diagonal of the grid, to 0.17 fJ at a slew of 0.28 ns
       and 0.15 pF where a hold eight times as long gives 2.80 fJ (runs of ``timing.ArcRunner`` on 2026-12-23).
       There the output lay within 0.1% of its rail but the supply current was still falling, and the energy took
       that current off the whole window as leakage. Signoff compares energy within a factor of 1.35 only, so it
       passed.
     - high
     - Fixed. The energy takes off the static power of an operating point with the input at its final level, and a
       rising output must owe its load under 1% or 0.01 fJ of the energy, or the hold is doubled. A first try that
       instead held the energy to 1% against a window a quarter of the hold shorter failed hd nor4_1, whose pfet
       stack keeps drawing from the supply for tens of nanoseconds. The point reads 2.816 fJ after the fix and
       2.796 fJ with the hold eight times as long, and at 0.083 pF 2.634 fJ against 2.708 fJ. A scan of every
       energy table for a value under 0.8 of both its neighbours along the load axis, from a scratch script, found
       10 such points in each library before the fix, some of the wrong sign, and after it one, hd a21oi_1's
       ``fall_power`` at the eleventh slew and load, at 0.76. That point and the window dependence of nor4_1's
       energy, 1.99 fJ with the default hold and 2.38 fJ with one 16 times as long at 10 ps and 0.5 fF, were
       fixed later, in cases 63 and 64.
     - ``tests/test_timing.py``, buf_1 at that point against a hold eight times as long, and the unit cases of
       ``timing.edge_energy`` and ``timing.energy_settled``.
   * - 56
     - The request's own sweep list, ``--vsb 0,0.6 --vbs-fwd 0.45``, left 0.15 and 0.6 V as neighbours on the body
       axis, and the fitted model missed direct ngspice by 8.71% at nfet_01v8, L = 0.42 um, Vsb = 0.45 V. The
       default list, in 0.3 V steps, missed by 4.25% at the same bias (third review, case 20).
     - high
     - Fixed. The sweep adds body biases so that no interval of the reverse or forward list is wider than 0.15 V,
       whatever list is given, and prints the added biases. The forward list steps by 0.075 V, since a 0.15 V
       forward interval still put the model 5.3% to 6.1% over the current at its middle (``benchmarks/body_chord.py``).
       The sweep deck runs at reltol=1e-9, since the channel current, the source current less ibs, stepped by up
       to 4% between gate steps at the default tolerance. The added biases cost 1.63 times the points and the
       time of the four default sweeps (the device page, "The body axis").
     - ``tests/test_device.py``, with intervals of exactly 0.15 V and just past it, and the ``devices_request``
       bench of ``signoff/hd.toml`` (``ioff_worst_error_request`` at most 5), 2.16% in the run of issue 22.
   * - 57
     - The device proof never looked in the widest or the last interval of an axis. Its body points were 0 V on
       the grid, 0.1 V inside the narrowest interval and a forward 0.3 V on the grid, and its lengths stopped at
       0.30 um (third review, case 21).
     - high
     - Fixed. The proof takes its body biases from the fit's own axis, at the middle of the widest and of the last
       reverse interval and between the last two forward biases, and adds L = 0.75 um between the swept 0.70 and
       0.80 um. A garbled axis, or a proof bias on the grid, stops it. The worst of its 1008 points read 2.16% on
       both lists, at nfet_01v8_lvt, W = 0.637 um, L = 0.15 um, Vsb = 0.225 V. The sweep's last length interval,
       0.90 to 1.0 um, holds no proof point.
     - ``tests/test_devices_proof.py``, ``tests/test_fit.py`` with the interpolation on a table whose corners all
       differ, and the ``devices`` and ``devices_request`` benches of ``signoff/hd.toml``.
   * - 58
     - The specification bounds whole timed paths at 10% against transistor-level runs, and signoff leaves paths to
       the project, yet nothing measured them and ``signoff/pending`` had no row for them (third review, case 22).
     - high
     - Fixed. ``elvt proof paths`` times ``tests/cases/design.v`` and ``tests/cases/adder8.v`` as mapped onto each
       written library. For each output it takes the latest path of OpenSTA's report that a vector sensitises and
       runs it under the first 16 sensitising vectors in one ngspice deck of the whole netlist. The paths page
       gives the figures of its run.
     - The ``paths`` bench and the ``path_worst_error`` row of ``signoff/hd.toml`` and ``signoff/hdll.toml``, and
       ``tests/test_paths.py``, with the hand lookup and the second simulation of one inverter's path.
   * - 59
     - The row ``elvt:kit`` of ``signoff/pending`` said that the comparison with the kit stood on a branch that the
       project does not hold, and cited a review case about another subject (third review, case 23).
     - medium
     - Fixed. The row says in plain sentences that the comparison is not on main, with its measured figures and
       its reason, and cites case 4. A short row such as ``elvt:paths`` now fails ``elvt pending`` once a
       configuration runs the proof of that name, as ``elvt:proof:paths`` did.
     - ``tests/test_pending.py``.
   * - 60
     - Sixteen bad inputs were accepted or ended in a traceback (third review, case 24). ``--jobs`` of -3, -1, 0 and
       100000 ran on ``elvt leak`` and ``elvt stack``, ``elvt merge`` merged a cut cell Liberty with exit 0, and
       ``elvt leak`` found a damaged fit only after every timing run and left their cache behind. ``elvt stack`` on
       inv_1 exited 0 with "no chain", an empty cell name, a folder as merge output and wrong types in a fit ended
       in tracebacks, and seven messages were unclear.
     - medium
     - Fixed. ``--jobs`` on every command is a whole number from 1 to the cores that elvt may use, and a negative
       ``--sigma-l`` is named. Every fit is checked in full before any simulation. ``elvt merge`` refuses a cell
       file that is not one whole cell group named as its file, and a folder as output. A cell with no off chain is
       an error of ``elvt stack``. Sequential, three-state and multi-output cells are named out of scope. Each
       input gives one line and writes nothing.
     - ``tests/test_bad_inputs.py``, with ``tests/cases/inv_1_cut.lib``, ``fit_wrong_type.json`` and
       ``fit_short_table.json``.
   * - 61
     - OpenSTA's latest path to 8 of the adder's 9 outputs is false in both libraries: ``b[0]`` reaches the first
       carry through the carry NAND that its generate NAND also feeds, and where the carry NAND moves, the generate
       NAND holds the carry. Single stages also err more than whole paths. Each nand3_1 falling stage of the carry
       chain reads 14% over ngspice (hd 81.37 ps against 71.23 ps) and each nand2_1 rising stage after it 4 to 5%
       under, so the errors partly cancel along the chain. A path made mostly of such stages could pass 10%.
     - medium
     - False paths are counted and named, not compared, and an output none of whose reported paths is sensitised
       stops the proof. A side pin that holds its level but depends on the start may glitch, and is listed with
       the vector. The stage error comes from the pin capacitance, which counts the receivers' Miller charge, most
       of which flows after the driver passes its delay threshold: the same nand3_1 stage takes 81.31 ps into a
       capacitor of the summed pin capacitance and 71.88 ps into its three real receivers
       (``benchmarks/paths.py``, 2026-12-23). Not repaired.
     - ``paths_false`` and the ``stages.txt`` of the ``paths`` bench, and ``benchmarks/paths.py``.
   * - 62
     - Under reltol=1e-6, abstol=1e-20 and vntol=1e-10 together, and under no one or two of them, ngspice 45 finds
       no DC point for hd mux2i_1 at ``A0&!A1&S`` and ``A0&A1&!S``. It falls back to a transient of 10 us and hands
       back its last step with no error. There VPB sinks 0.224 uW and the gate sources carry 0.15 uA, with Y at
       -65 nV and ``a_204_297#`` at 1.80037 V against 8.5 nV and 1.79384 V at the true point. 41 of the 392 states
       of the release list end this way under those options (third review, issue 24).
     - high
     - Fixed. Every direct leakage run stops and names the state when the sources that drive only gates carry more
       than 0.001 of the other sources' current, since they carry no current at a true DC point. That covers the
       states of ``elvt leak``, the states proof, the variation split and samples, the stack chains and the arc
       deck's static operating point. Node voltages against the rails cannot tell, since the default deck holds
       nor4_4's ``a_27_297#`` 0.70 mV above VPWR.
     - ``tests/test_operating_point.py`` on ``tests/cases/mux2i_1_tight.sp`` and on the same deck without the
       options, and ``leakage.direct`` and the states proof on mux2i_1 under them.
   * - 63
     - hd a21oi_1's A2 to Y ``fall_power`` at 1.5 ns read 0.0617, 0.0466 and 0.0612 fJ at 0.023, 0.044 and
       0.083 pF. At the end of the hold the pull-up's inner node sat about 200 mV over its DC value, with 0.16 to
       0.17 fJ still to come.
     - medium
     - Fixed with case 64. ``make lib`` now writes 0.2344, 0.2171 and 0.2274 fJ. The shallow valley that remains,
       at 0.955 of the smaller neighbour, stays the same at holds from 1 to 4096 times the old one. A scan for a
       value under 0.8 of both load neighbours still flags the bottoms of valleys near 0 fJ, such as hd a21oi_1 A2
       at 0.86 ns and 0.0009 fJ, at the same points as before the change.
     - ``tests/test_timing.py``, nor4_1 and buf_1 against a hold four times as long.
   * - 64
     - Internal energy depended on the hold. hd nor4_1's A rise at 10 ps and 0.5 fF gave 1.987 fJ at a hold of
       1 ns, 2.379 fJ at 16 ns, 2.750 fJ at 4 us, 2.779 fJ at 20 us and 2.777 fJ at 320 us, as the pull-up's inner
       nodes fall their last 400 mV below threshold and VPB charges their n-well junctions.
     - high
     - Fixed. Internal energy is the whole event's, as the Liberty User Guide defines internal power. Each edge holds
       20 us with abstol=1e-15 and runs again until every node that on devices join to a rail lies within 1 mV of
       its DC value. Nodes between off devices settle by leakage over milliseconds and are not waited for, which
       leaves out 0.17% of a21oi_1's and a21oi_4's B1 energy.
     - ``tests/test_timing.py``, with nor4_1 against four times the hold, a hold of 1 ns that must fail, and the
       cases of ``timing.nodes_settled``.
   * - 65
     - Under 10 mV the stack model held the channel table's term at its 10 mV value, which put the conductance at a
       few microvolts 4.6% to 9.1% over BSIM's. X depends on it twice, so the pfet_01v8_hvt three-stacks at
       L = 0.215 and 0.30 um and hd nor4_1 at ``A&B&C&D`` missed by -11.5% to -12.1% under the floor of case 45.
     - high
     - Fixed. Under 10 mV the term follows the quadratic through 10, 25 and 50 mV, which lies 0.65% to 1.3% from
       BSIM, in the fit and in the method. The floor is gone, and every one of the 78 chains is held to the
       specification's 10%. The worst chain read 2.36% in the run of issue 24.
     - ``tests/test_stack.py``, with an hvt three-stack against its direct run and the quadratic by hand, and the
       ``stack`` bench of ``signoff/hd.toml``.
   * - 66
     - A mutant of the curvature guard of ``variation.candidates``, ``sigma ** 2`` made ``sigma ** (-2)``, passed
       every test.
     - medium
     - Fixed. A fit with c = 4800 /um^2 keeps sigma = 10 nm, where 1 - 2c sigma^2 = 0.04, and drops 10.5 nm, where
       it is -0.0584.
     - ``test_candidates_stop_at_the_curvature_bound`` of ``tests/test_variation.py``.
   * - 67
     - A mutant of the candidate's local lambda, ``lambda_nm / 1000`` made ``lambda_nm / 2000``, passed every test.
     - medium
     - Fixed. A point that ``variation.candidates`` builds from a fit is held to a hand calculation, with
       s = 0.78125 and means of 1.356863 and 1.410618.
     - ``test_candidate_point_against_a_hand_calculation`` of ``tests/test_variation.py``.
   * - 68
     - A mutant of the refinement's cell centre, ``slews[i + 1]`` made ``slews[i - 1]``, passed every test, so the
       last slew interval would never have been checked.
     - medium
     - Fixed. On a bilinear table whose corners all differ, bent only in the last interval of each axis, the
       refinement must check all 81 centres and add exactly 1.18 ns and 0.1165 pF.
     - ``test_refinement_checks_every_centre_and_adds_the_last_interval_of_each_axis`` of
       ``tests/test_timing.py``.
   * - 69
     - A mutant of the states proof's summary, with the two arguments of ``worst`` exchanged, passed every test.
     - medium
     - Fixed. ``proof.summary`` is a function of its own. Its test holds four states whose worst against each bound
       and whose largest error are three different states, given in both orders, and a second test runs
       ``elvt proof states`` through to the summary.
     - ``test_summary_of_unequal_states_in_both_orders`` and ``test_states_command_prints_the_summary`` of
       ``tests/test_proof.py``.
   * - 70
     - The CI run of a stop ended after 556 s with ``make: write error: stdout`` in the middle of the fit tables.
       The runner had handed over a non-blocking pipe, and make gives up on the first write that finds it full.
     - high
     - Fixed. ``.ci/run`` makes its standard output and error blocking before anything writes. A make job of
       200,000 lines into a non-blocking pipe with a slow reader stopped after 69,632 bytes without that step and
       wrote all 1,288,895 bytes with it.
     - ``tests/test_ci.py``.
   * - 71
     - The Liberty reader split a complex attribute's quoted arguments at their own commas when a blank came
       before the quote, so ``values ("1, 2", "3, 4")`` read as three arguments. No reader of the project had used
       such a list before ``elvt bias`` read delay tables with it.
     - low
     - Fixed. Blanks before each argument are skipped before the quoted form is tried.
     - ``test_quoted_arguments_after_blanks_keep_their_commas`` of ``tests/test_liberty.py``.
   * - 72
     - Review case 26. At the forward corner every diffusion on a rail conducts 0.2 V forward, and the ideal-diode
       extension below the lowest swept 0.01 V read an hd diffusion 4.7 times high, so inv_1 with A low came to
       about 12.9 pW against 3.86 pW.
     - high
     - Fixed. Each geometry's junction is swept once, from 0.45 V forward to 2.4 V reverse in 10 mV steps, kept a
       diffusion each and read log-linearly over the ideal junction's factor with nothing past the ends. The
       gate-induced current is kept on the body axis. inv_1 with A low now reads 3.863 pW against 3.856 pW, and
       none of the 128 states of the first cells of both libraries at both biased corners misses 1%.
     - The junction and gate-induced tests of ``tests/test_fit.py``, the inverter at each biased corner by hand
       in ``tests/test_leakage_method.py``, ``tests/test_biased_corners.py``, the bulk points of the ``devices``
       bench and the states benches of ``signoff/hd-corners.toml`` and ``signoff/hdll-corners.toml``.
   * - 73
     - Review case 28. Per-pin leakage groups make OpenSTA 3.1 drop VPB and VNB, and a negative VPWR group makes
       it fall back to ``cell_leakage_power``, 18.77 pW against 3.86 pW at fbb and 4.22 pW against 0.059 pW at rbb.
     - medium
     - Fixed. At every corner each state is one VPWR group holding the sum over the four pins of level times
       current, and ``elvt leak`` and the states proof print the split by pin.
     - ``tests/test_corner_power.py``, against a deck of the two transistors written apart from elvt's
       templates.
   * - 74
     - At the reverse corner the junctions pull inner nodes past their rail towards the well, to 2.012 V in hd
       nor4_1's pfets and -0.119 V in hd nand3_1's nfets, where devices see more than the 1.8 V that the drain and
       gate axes held.
     - high
     - Fixed. The drain and gate axes run to 2.4 V, the corners' largest reverse bias, and a node that only one
       well's devices touch may pass its rail towards that well. A corner table that reaches past the axes stops
       the sweep.
     - ``test_the_inverter_with_its_input_low_at_reverse_bias_by_hand`` and ``test_a_well_past_the_swept_junction_fails``
       of ``tests/test_leakage_method.py``.
   * - 75
     - At the forward corner hd nor4_1's n-well nodes, a few uV from VPB, stalled the network at 8e-6 of balance,
       since each node was held as an offset from 0 V or VPWR, 0.2 V away.
     - medium
     - Fixed. Each node is held as an offset from its nearest held level, and a Newton step that leaves the swept
       tables is halved.
     - ``test_nor4_1_n_well_nodes_at_forward_bias_against_the_direct_run`` of ``tests/test_biased_corners.py`` and
       ``test_a_step_that_leaves_the_tables_is_halved`` of ``tests/test_leakage_method.py``.
   * - 76
     - The longer axes make the four default sweeps 1.66 times dearer, 99,554 points in 950.4 s against 60,060
       points in 572.0 s on 2 workers, and the four fit files 340 MB, which each worker takes about 5.8 s to read
       and check.
     - low
     - None yet. The cost is measured and CI's time is given on the release page. Storing the off region alone
       on the widened axes would cut the files.
     - ``benchmarks/sweep_cost.py``.
   * - 77
     - The timing and paths pages gave sky130_fd_sc_hd's slew derate of 1 for both libraries. The
       sky130_fd_sc_hdll libraries carry their own header's 0.75.
     - low
     - Fixed in both pages.
     - ``test_header_hdll_gzip`` of ``tests/test_kit.py``.
