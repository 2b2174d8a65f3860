Timed paths
===========

Design
------

The specification bounds whole timed paths at 10% against transistor-level runs. ``elvt proof paths`` holds
OpenSTA's arrival on the written library to an ngspice run of the whole mapped netlist, for two designs in each
library. ``make yosys`` maps ``tests/cases/design.v``, three levels of logic on five inputs, and
``tests/cases/adder8.v``, an 8-bit ripple-carry adder with inputs ``a``, ``b`` and ``cin`` and outputs ``sum`` and
``cout``, onto each written library with ABC and writes ``build/yosys/<library>/design.v`` and ``adder8.v``. The
proof asks OpenSTA for the max paths to each output of each mapped netlist, chooses one path an output, finds the
vectors of the other inputs under which it switches, and runs it under the first 16 of them in one deck of the
whole netlist. The figure ``path_worst_error_pct``, the largest error over every path of both designs, is a
``[[spec]]`` row of ``signoff/hd.toml`` and ``signoff/hdll.toml`` with a bound of 10, fed by the bench ``paths``
(``elvt proof paths --kit sky130hd`` or ``--kit sky130hdll``). It is an accuracy gate, so a missed bound fails CI.

Only max paths are compared, each against the slowest of its vectors.

Constraints
-----------

``sta/design.tcl`` reads the library and the mapped netlist, links the design and reads ``sta/constraints.tcl``,
which holds the constraints of every timed design. ``sta/time_design.tcl``, which ``make yosys`` runs, and
``sta/paths.tcl``, which the proof runs, both begin with it. The values are in the library's units.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Constraint
     - Value
     - Use in the deck
   * - clock period
     - 2 ns
     - none
   * - input and output delay
     - 0
     - the arrival runs from the start input's crossing of its threshold
   * - ``set_input_transition``
     - 0.05 ns
     - the start input's ramp
   * - ``set_load`` on every output
     - 0.005 pF
     - a capacitor on every output

The report
----------

``sta/paths.tcl`` prints the input slew, the output load and its path count, then for each output a line
``elvt endpoint NAME`` and ``report_checks -path_delay max -to`` that output with up to 1000 paths, latest first, each
pin with its fanout, capacitance, slew, delay, arrival and edge to six digits. It ends with ``elvt end``. Every line
of the report must parse. A line that does not, an output with no path, a path that stops before its slack, a path
that does not run from an input port through pairs of pins of one instance to an output port, and a report that
stops before ``elvt end`` each stop the proof with the file and line.

Choosing the path
-----------------

A vector gives every input other than the start a level. Vectors are numbered in input order: the inputs in the
order of the module's ports, each bus from bit 0 up, with the first input as the most significant bit. Each cell's
``function`` comes from the written library, and every net of the design is evaluated for all vectors at once, with
the start low, high and unknown. A design with more than 20 inputs stops the proof by name.

A vector sensitises a path when every net of the path moves with the edge that OpenSTA names and every other input
of each cell on the path holds one level before and after the edge, so that each cell passes a single-input arc
as the library holds it. A side input that holds its level but depends on the start, and so is unknown in the
evaluation with the start unknown, may glitch. Such pins are listed with the vector.

OpenSTA's latest path to an output may be false. In the adder, ``b[0]`` reaches the first carry both directly from
the generate NAND and through the carry NAND that the generate NAND also feeds. The longer route cannot switch the
carry: where the carry NAND moves, the generate NAND's own edge holds the carry at its level. For each output the proof therefore takes the latest path of
OpenSTA's report that a vector sensitises. The later paths that none sensitises are counted in the ``false`` column
and the figure ``paths_false``, and the latest of them is named in ``stages.txt``. An output none of whose reported
paths is sensitised stops the proof, naming the output and its latest path.

The deck
--------

One deck holds each mapped design with every instance the kit's subcircuit as elvt writes it under
``build/netlists/<library>/``: the kit's SPICE for hd, and for hdll the CDL written for ngspice with its stress terms
and ``m=N`` as N instances, as the leakage page describes. Each net thus carries its real fanout.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - models
     - ``$SIGNOFF_HEADER``, with ``.temp`` and the supply of the written library's corner, which signoff's corner
       must equal as in the states proof (see the corners page)
   * - options
     - ``.option method=gear reltol=1e-3 chgtol=1e-17`` (``paths.STEPS``)
   * - supplies
     - VPWR, VPB, VGND and VNB at the corner's levels, shared by every instance
   * - inputs
     - one piecewise-linear source on each input, moved between runs by ``alter``
   * - outputs
     - a capacitor of the ``set_load`` value on each output
   * - saved
     - the nets of the design, not the nodes inside the cells

Runs
----

Each chosen path is one job on the workers (see the engine page), longest first, one run folder a worker, with its
vectors as runs of one loaded deck and no cache. Each run starts from the DC state of its vector. The start input
rests at its first level until 0.1 ns and ramps to the other rail over the slew that OpenSTA gives it times
``slew_derate_from_library`` over the distance between the slew thresholds, 83.3 ps for 0.05 ns in
sky130_fd_sc_hd, between 20% and 80%. The hold after the ramp is 1.5 times OpenSTA's arrival, at least 1 ns. The
endpoint must lie within 0.1% of the swing of its final rail at the end of the hold, or the hold doubles and the run
repeats, at most four runs. An endpoint that does not start at the rail that the functions give stops the proof.

The arrival is the time from the start's crossing of its input threshold to the endpoint's last crossing of its
output threshold in the named direction, both 50% in both libraries. The crossings of the endpoint are counted,
one for a clean edge. The reference of a path is the slowest of its vectors, since each arc in the library holds
the slowest side state that its ``when`` allows. The error is (STA - ngspice) / ngspice, and
``path_worst_error_pct`` is its largest magnitude over the paths of both designs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step setting
     - Value
   * - print step
     - a twentieth of the start's ramp, at most 5 ps
   * - largest step
     - 20 ps
   * - reference, ``paths.FINE``
     - ``reltol=1e-5 trtol=1``, the same charge tolerance, a fiftieth of the ramp at most 1 ps, largest step 1 ps

``benchmarks/paths.py`` runs the latest sensitised path of each adder to ``sum[7]`` under its first two vectors with
both controls, and one carry stage of the hd adder in a deck of its own. One run on 2026-12-23 at commit 82706fe
(``python benchmarks/paths.py build``) gave 1250.17 ps against 1247.60 ps in hd and 1377.13 ps against 1374.54 ps
in hdll, 0.21% and 0.19%, at 1.6 s and 9.8 s a vector in hd with the deck's load.

Results
-------

``elvt proof paths`` prints one line a path and the figures ``paths_compared``, ``paths_runs``, ``paths_false`` and
``path_worst_error_pct``. It writes these files in ``$SIGNOFF_DIR``, or in ``build/proof/paths/<library>/`` when it
is started outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Content
   * - ``paths.txt``
     - the printed table: design, start, end, start and end edges, the number of cells, STA and ngspice arrival,
       error, vectors run, the number of the slowest, false paths and the cells in order
   * - ``stages.txt``
     - for each path its slowest vector, any side pins that may glitch, the latest false path to the same output,
       and each cell with its slew, load, STA arrival and ngspice arrival at its output
   * - ``sta/<design>.rpt``
     - OpenSTA's report
   * - ``run/<k>/``
     - the run folders of the workers

The run of 2026-12-23 at commit 82706fe, ``signoff sim signoff/hd.toml paths`` and the same of
``signoff/hdll.toml``, each held to two cores by ``taskset``, gave these paths. design.v maps onto inv_1, nand2_1
and nand3_1, and adder8.v onto the same and one a21oi_1. The slowest vector of every path held its side pins free
of glitches, and every endpoint crossed its threshold once.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 8 12 12 12 12

   * - Design
     - Start
     - End
     - Edges
     - Cells
     - hd STA ps
     - hd error
     - hdll STA ps
     - hdll error
   * - design
     - b
     - y
     - fall/rise
     - 3
     - 183.91
     - -1.32%
     - 182.91
     - -1.73%
   * - design
     - e
     - z
     - fall/fall
     - 2
     - 95.21
     - -0.03%
     - 93.88
     - -1.38%
   * - adder8
     - b[0]
     - sum[0]
     - fall/fall
     - 6
     - 308.31
     - +0.28%
     - 323.12
     - -0.22%
   * - adder8
     - b[0]
     - sum[1]
     - fall/rise in hd, rise/fall in hdll
     - 7
     - 424.87
     - +1.63%
     - 460.35
     - +2.82%
   * - adder8
     - b[0]
     - sum[2]
     - rise/fall
     - 9
     - 577.47
     - +3.41%
     - 629.78
     - +3.30%
   * - adder8
     - b[0]
     - sum[3]
     - rise/fall
     - 11
     - 730.48
     - +3.68%
     - 799.21
     - +3.58%
   * - adder8
     - b[0]
     - sum[4]
     - rise/fall
     - 13
     - 883.48
     - +3.87%
     - 968.64
     - +3.76%
   * - adder8
     - b[0]
     - sum[5]
     - rise/fall
     - 15
     - 1036.49
     - +4.01%
     - 1138.06
     - +3.89%
   * - adder8
     - b[0]
     - sum[6]
     - rise/fall
     - 17
     - 1182.91
     - +4.27%
     - 1300.55
     - +4.11%
   * - adder8
     - b[0]
     - sum[7]
     - rise/fall
     - 19
     - 1304.61
     - +4.35%
     - 1434.17
     - +4.14%
   * - adder8
     - b[0]
     - cout
     - rise/rise
     - 18
     - 1299.81
     - +3.94%
     - 1423.54
     - +3.82%

``path_worst_error_pct`` was 4.35 in hd and 4.14 in hdll, both on the 19 cells from ``b[0]`` to ``sum[7]``. Two later
paths to each of ``sum[1]`` to ``sum[7]`` and ``cout`` were false, 16 in each library. The latest of them to
``sum[7]`` read 1333.77 ps in hd and 1460.51 ps in hdll.

Cell by cell the errors are larger than on the whole path, and of both signs. On the carry chain of the hd adder
each nand3_1 stage falling into three receivers reads 81.37 ps in STA against 71.23 ps, 14% high, and each nand2_1
stage rising after it 71.64 ps against 74.43 ps, 4% low. The hdll chain shows the same, 93.05 ps against 81.36 ps and
76.37 ps against 80.59 ps. ``benchmarks/paths.py`` runs that nand3_1 stage alone with a ramp at OpenSTA's slew of
40.29 ps: into a capacitor of the 6.053 fF that OpenSTA sums from its receivers' pin capacitance it takes 81.31 ps,
the table's value, and into the three receivers themselves 71.88 ps (the run named above). The written pin
capacitance, charge over the whole swing, holds the receivers' Miller charge, most of which flows after the
driver's output has passed its delay threshold, so the driver's delay reads high and the receiver's input slew,
seen later in its edge, low. Along the chain the two partly cancel.

Cost
----

In the run above the hd bench took 61.2 s of wall time on two cores and 113.4 s of processor time for 153 runs,
and the hdll bench 57.8 s and 106.4 s. The machine's load average was 4.7 to 5.8 on its 8 cores, which other work
shared. The longest jobs, the paths to ``sum[5]`` to ``sum[7]`` and ``cout`` under 16 vectors, took 14.3 s to 15.7 s
each, and the reading, mapping checks and OpenSTA runs before the jobs about 4.5 s. On eight free cores the bench
would therefore take about 20 s a library, bounded by its longest job; that was estimated from these figures and
not run. ``make yosys``, which now maps and times both designs, took 1.0 s for both libraries.

Tests
-----

``tests/test_paths.py`` reads OpenSTA's reports of three small netlists in ``tests/cases`` on the committed hd
sample library. It holds the reader to garbled, cut-short and empty reports, the choice of path to a netlist whose
latest paths are false, a netlist whose only output no vector reaches, the first 16 vectors in input order, the
refusal of 21 inputs, the pick of the worst path and of the slowest vector in both orders, and the bound just past
10% on both sides. One inverter's STA arrival equals a bilinear lookup by hand of its written ``cell_rise`` table at
0.05 ns and 0.005 pF, off the grid in both axes, within 1%, while ``cell_fall`` there lies 42% off. The inverter's
ngspice arrival in the proof's deck equals the arc deck's delay at the same slew and load within 1%.
