Timing
======

Design
------

elvt writes NLDM tables of delay, output transition and internal energy for every arc of a cell, indexed by input
slew and output load. All the points of one arc under one side state run on one loaded arc deck, in one session,
with the slew, the load and the side inputs as parameters, and the arcs of a cell run as jobs of their own on the
workers (see the engine page). Each point takes two transient runs, one for each edge of the input, and each
starts from the DC state before its edge. The tables start on a fixed grid, and elvt adds index points
until a bilinear lookup between grid points agrees with a simulation there within its bound.

Arcs
----

An arc runs from an input to the output for each state of the other inputs, the side state, in which a change of
that input changes the output. ``states.arcs`` finds them from the switch-level truth table of the netlist and
gives each arc its sense, ``negative_unate``, ``positive_unate`` or ``non_unate``. An arc with several side states
gets one ``timing`` group for each, with the side state as its ``when`` and ``sdf_cond``. An arc with a single side
state gets one group without a ``when``. inv_1 has the arc A to Y, and nand3_1 has A, B and C to Y, each with the
other two inputs high.

The arc deck
------------

``decks/arc.sp`` holds the cell as one instance with VPWR, VPB, VGND and VNB at the corner's levels, a
piecewise-linear source on every input and a capacitor from the output to ground. It takes the
same model includes, netlist and ``.temp`` as the state deck of the leakage page, and the options of its step
control. It sets no gmin, so ngspice's default applies.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Meaning
   * - ``start``
     - the time at which the edge starts, 0.1 ns
   * - ``ramp``
     - the full-swing time of the input's edge
   * - ``load``
     - the output capacitor
   * - ``level_<pin>``
     - the input's resting level, 0 or 1. The side inputs rest at their side state. The switching input rests at 0
       in the run of its rising edge and at 1 in the run of its falling edge.
   * - ``switch_<pin>``
     - for the switching input 1 in the run of its rising edge and -1 in the run of its falling edge, and 0 for the
       others

The switching input therefore rests at its first level until ``start``, ramps to the other level over ``ramp`` and
then holds. The hold is no deck parameter. ``ArcRunner`` sets its length, the settle time, in the transient's stop
time and its largest step. The measurements end at the end of the hold, and the run ends 20 time steps later, so
that the stop time never falls on the end of the hold.

Each edge has a run of its own because a stack's inner node that an off device leaves floating settles over
microseconds, not over the hold, so a second edge in the same run would start from the history of the first. With
both edges in one run, hd o22ai_1's A1 to Y rise with A2 low, B1 high and B2 low at 10 ps and 0.95 fF read a
transition of 88.64 ps against signoff's 92.73 ps. A run of its own gives 92.72 ps (both runs of elvt on
2026-12-23).

The ramps are straight, so that the time between the slew thresholds of a ramp equals the table's index slew times
``slew_derate_from_library``. The full-swing time of a ramp is the index slew times the derate, divided by the
distance between the lower and the upper slew threshold.

Thresholds and units come from the header of each library's own shipped tt_025C_1v80 Liberty, at every corner, and
the operating condition is the corner's (see the corners page). ``elvt merge`` writes that header into the merged
library.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Header attribute
     - Value in the kits
   * - input and output thresholds, rise and fall
     - 50%
   * - lower and upper slew thresholds, rise and fall
     - 20% and 80%
   * - ``slew_derate_from_library``
     - 1 in sky130_fd_sc_hd, 0.75 in sky130_fd_sc_hdll
   * - ``time_unit``, ``capacitive_load_unit``
     - 1 ns, 1 pF
   * - operating condition
     - ``tt_025C_1v80``, 1.8 V, 25 C, which a body-bias corner replaces with its own

Measurements
------------

The delay of an edge is the time from the input's crossing of its threshold to the output's crossing of its own,
each found by linear interpolation between samples and searched from ``start``. The transition is the time between
the output's lower and upper slew thresholds, divided by the derate.

Step control
------------

A point's transient runs under the step control ``timing.EDGES``. ngspice takes short steps at the edges and long
ones in the holds, where the circuit rests, and the circuit moves from point to point by ``alter`` on the input
sources and the load, without the ``reset`` that ``alterparam`` needs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - options
     - ``.option method=gear reltol=1e-4 trtol=1 chgtol=1e-17 abstol=1e-15`` in the arc deck
   * - time step
     - a twentieth of the edge's ramp, at most 5 ps
   * - largest step (tmax)
     - the hold over 50
   * - hold
     - the larger of 20 us and three times the edge's ramp plus 40 kOhm times the load
   * - stop
     - 20 steps after the hold, rounded to four significant digits
   * - move between points
     - ``alter cload`` and ``alter @v<pin>[pwl]`` on every input, with the corners that the deck's parameters give

ngspice's default charge tolerance of 1e-14 C outweighs the charge of a small load, so with long steps allowed its
truncation-error test let one step cross a whole output edge. At 1e-17 C the edges keep short steps. Gear's method
keeps the energies within 1 fJ where the trapezoidal rule, with the same tolerances, put them up to 36 fJ off. The
hold of 20 us lets the energy come to rest (see internal power below). Under the default abstol of 1 pA the energy
at the end of the hold drifted by 0.016 fJ between holds of 20 and 80 us on hd nor4_4, while at 1e-15 A it moved by
0.007 fJ at most between holds of 20 and 320 us on hd nor4_1, nor4_4 and a21oi_1 and hdll a21oi_2 (scratch runs of
2026-12-23). The long hold and the tighter abstol leave the delays and slews within a quarter of
the bound between points of ``FINE``. At the four corners of the grid the largest change against ``FINE``, as a
share of that bound, was 0.154 on inv_1, 0.073 on nor4_1, 0.118 on a21oi_1, 0.145 on nand3_1 and 0.109 on o22ai_1,
against 0.144, 0.073, 0.118, 0.145 and 0.104 under the hold of 1 ns and the default abstol (scratch runs of the
same day). A ``reset`` costs about 5 ms and 2.6 ms a transistor, more than the transient of a small cell under this
control, while the moves by ``alter`` cost about 0.1 ms. The cache key of a point holds the commands of its move, so
a change in how they are written changes the key. A hold costs about 50 steps however long it is, and in the
benchmark below no point had to run again to settle.

``timing.FIXED`` is the control of the first cells. It bounded every step by the same time step over the whole
window, left tmax to ngspice, moved by ``alterparam`` and ``reset``, and held for 20 kOhm times the load.
``timing.FINE`` is the reference that both are measured against, a fiftieth of the ramp at most 2 ps with
``reltol=1e-4``. A run at half that step and ``reltol=1e-5`` moved no delay or slew by more than 0.06 of the bound
between points, so ``FINE`` has converged.

``benchmarks/points.py`` runs the 10 by 10 starting grid of inv_1's arc and nand3_1's three arcs under ``FIXED`` and
``EDGES``, each arc in a worker of its own with no cache, and nine points of each arc under all three controls. The
nine are the corners, the centres of the edges and the centre of the grid, which give the smallest and the largest
load at the smallest, the middle and the largest slew. It prints ``name = number`` lines. One run on 2026-12-23,
held to two cores of the shared machine by ``taskset``, with a run for each edge of a point, the hold of 20 us and
the settling of the section below, gave these figures. The simulator runs include the operating points that give
each edge's static power.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ``FIXED``
     - ``EDGES``
   * - points a second per core
     - 7.74
     - 49.7
   * - simulator runs for 400 points
     - 969
     - 808
   * - stalled runs
     - 0
     - 0
   * - largest change of a delay against ``FINE``, as a share of the bound between points
     - 0.063
     - 0.100
   * - largest change of a slew against ``FINE``, as a share of the bound between points
     - 0.297
     - 0.190

``EDGES`` runs 6.41 times the points a second of ``FIXED``, and every delay and slew lies within a quarter of the
bound between points of the fine run (``timing.STEP_SHARE``). ``FIXED`` itself did not, at 0.297 for a slew, since its
5 ps step with linear interpolation across a 10 to 35 ps output edge sits further from the converged answer.
``tests/test_timing.py`` runs inv_1 at the four corners of the grid under ``EDGES`` and ``FINE`` and holds every
change within that quarter, and tests ``timing.step_change`` just past a quarter in both regimes of the bound.

Settling
--------

Each hold starts at the length that the step control gives. The output must lie within 0.1% of the swing of a rail
at the end of the hold. A rising output must also owe its load no more than 1% (``ENERGY_SETTLE_PCT``) or 0.01 fJ
(``ENERGY_SETTLE_FLOOR``) of the edge's energy, counted as the load times the output's distance from VPWR times the
supply voltage, since on a large load 0.1% of the swing can be a tenth of the internal energy. Under ``EDGES``
every node that on devices join to a rail after the edge must also lie within 1 mV (``NODE_SETTLE_V``) of its value
at the operating point after the edge, where a node of 10 fF still owes 0.018 fJ. When a test fails, the hold is
doubled and the edge is run again. An edge has at most ``SETTLE_TRIES`` (5) runs, and an edge without a clean run
in that many stops the cell with the messages of every try. An output that does not change between
``start`` and the end of the hold stops the cell too.

The ngspice 45 stall
--------------------

Under ``FIXED``, ngspice 45 stalled on some points at a breakpoint with a step of about 1e-23 s and gave up with
"Timestep too small ... trouble with node vc#branch", on 6 runs of the four first cells in one ``make lib``. In a
settled hold every step is the largest step, and repeated additions of it round the same way. After 1,525 steps of
5 ps the time lay 6.95e-22 s, 210 units in the last place, short of the 5 ps grid that the steps had laid from the last
corner, and the stop time and some input corners fall on that grid. ngspice ends a run only within 100 units in the
last place of the stop time and drops a breakpoint only within 1e-10 times tmax, so it forced a step of under
1e-21 s, which did not converge and was cut until it fell under the smallest step allowed. Every stop time on the grid
stalled, while one 110 units in the last place past it ran through. ``.option minbreak`` cannot help, since the
transient of a ``tran`` command takes every option but that one.

``EDGES`` removes the cause. With tmax at a fiftieth of the hold, a hold takes about 50 steps, over which the drift
stays within tens of units in the last place. Over three lists of points of inv_1, inv_8 and nand3_1, 8,281 points in
all (a stress list of 200 points an arc at slews of 0.49 to 1.5 ns, a 19 by 19 grid with its midpoints and a 37 by 37
grid, run from scratch scripts on 2026-12-22), ``FIXED`` stalled on 128 runs and ``EDGES`` on none. The four first
cells built with no stall under ``EDGES``. The retry stays as a net. A run that fails with "timestep too small" has
its holds lengthened by 17% and runs again within ``SETTLE_TRIES``, and ``elvt leak`` prints the count of such runs
for every arc and cell.

The grid and its refinement
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Starting values
   * - input slew (``timing.SLEWS_NS``)
     - 0.01, 0.0175, 0.03, 0.053, 0.092, 0.16, 0.28, 0.49, 0.86, 1.5
   * - output load (``timing.LOADS_PF_DRIVE_1``)
     - 0.0005, 0.00095, 0.0018, 0.0034, 0.0065, 0.0123, 0.023, 0.044, 0.083, 0.15, times the drive

The values are taken in the library's time and capacitance units, those of the header table above. The drive is
the number at the end of the cell's name, at least 1.

After the grid is simulated, elvt simulates the centre of each grid cell and compares it with the bilinear lookup
that OpenSTA would make there, in ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``. The
energy tables are not compared. elvt's own bound is half of signoff's 5% or 2 ps, so that signoff's choice of
points between the grid has room.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Value
     - Meaning
   * - ``BETWEEN_PCT``
     - 2.5%
     - share of the simulated value allowed between grid points
   * - ``BETWEEN_PS``
     - 1 ps
     - floor of that bound
   * - ``REFINE_ROUNDS``
     - 3
     - rounds of added index points before the cell fails

Where a centre misses, elvt simulates the midpoints of the grid cell's edges to find the axis that bends. If a
midpoint at the centre's slew misses, the slew index gets the centre's slew. If a midpoint at the centre's load
misses, the load index gets the centre's load. If neither does, both get a point. The new values apply to the whole
table, and the grid is simulated again. If the centres still miss after ``REFINE_ROUNDS`` rounds, the cell fails
and no Liberty is written for it. ``elvt leak`` prints, for each table, the worst lookup error between points as a
share of the bound.

Starting from 10 by 10, ``make lib`` under ``EDGES`` ended with these grids of slews by loads on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Arc
     - Grid
   * - inv_1, A to Y
     - 14 by 18
   * - nand2_1, A to Y
     - 13 by 17
   * - nand2_1, B to Y
     - 13 by 15
   * - buf_1, A to X
     - 11 by 12
   * - nand3_1, A to Y
     - 12 by 17
   * - nand3_1, B to Y
     - 12 by 14
   * - nand3_1, C to Y
     - 12 by 14

Pin capacitance
---------------

The capacitance of an input is the charge that its source delivers over the swing, read at the middle slew of the
final grid and its smallest load. Each value takes the charge from ``start`` to the end of the hold in the run of
its own edge. A pin's ``rise_capacitance`` and ``fall_capacitance`` are the
largest over its arcs, and its ``capacitance`` is their mean. The output's ``max_capacitance`` is the largest load
of any of the cell's tables.

Internal power
--------------

The Liberty User Guide (volume 1, on internal power) defines internal power as the power dissipated within the
cell's boundary when it switches: the charging and discharging of the capacitances inside the cell and the
momentary short circuit between its pull-up and pull-down, apart from the leakage that ``leakage_power`` gives.
elvt writes for each edge the energy of that whole event, until the cell has come to rest.

The energy of an edge is the energy that the supplies and wells deliver from ``start`` to the end of the hold in its
run, each pin at its own level, less the static power of the state after the edge times that length, and less the
load's C V^2 when the output rises. At ``tt_025C_1v80`` only VPWR and VPB deliver. The static power comes from an operating point of the arc deck with the switching input at its final level, one for each
arc, side state and edge, which is checked at rest as the leakage page describes. A supply current read at the end
of the hold can still be falling, and taking it off the whole window as leakage wrote a ``rise_power`` of 0.17 fJ
for 2.8 fJ on hd buf_1 (design review case 55). The tables ``rise_power`` and ``fall_power`` follow the output's
edge and are written in ``internal_power`` groups of the output pin, one for each arc and side state, in the
library's capacitance unit times its voltage unit squared, 1 pJ.

Where a pull-up holds pfets in series, the event lasts microseconds after the output's edge. In hd nor4_1, A rising
with B, C and D low turns A's pfet off and leaves the pull-up's three inner nodes joined to the falling output
through the other three pfets, which pass a low level only to about a threshold. At the end of a 1 ns hold the
highest of them, a_297_297#, still lies 399 mV over its DC value of 0.542 V, and the nodes fall the rest in
subthreshold over some 10 us while VPB charges their n-well junctions. This is why each hold lasts 20 us and the
driven nodes must come within 1 mV of their DC values (settling above). The same edge at 10 ps into 0.5 fF gave
these ``fall_power`` values in scratch runs of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Hold
     - Energy, fJ
     - Inner nodes over DC, mV
   * - 1 ns, the hold before this one
     - 1.987
     - 399
   * - 16 ns
     - 2.379
     -
   * - 4 us
     - 2.750
     -
   * - 20 us
     - 2.779
     - 0.71
   * - 320 us
     - 2.777
     -

The hold of 1 ns left out 28% of this edge's energy, and such shortfalls showed as tables that fell
between two larger neighbours with no physical reason. hd a21oi_1's A2 to Y ``fall_power`` with A1 high and B1
low at a slew of 1.5 ns read 0.0617, 0.0466 and 0.0612 fJ at loads of 0.023, 0.044 and 0.083 pF, the middle value
0.76 of its smaller neighbour. The pull-up's inner node a_113_297# still sat some 200 mV over its DC value at the
end of the hold, and the energy still to come, 0.16 to 0.17 fJ, was larger than the values themselves. With the
whole event ``make lib`` of 2026-12-23 wrote 0.2344, 0.2171 and 0.2274 fJ there. The middle value, 0.955 of its
smaller neighbour, is the bottom of a shallow valley along the load axis that the row keeps at holds from 1 to
4096 times the old one. The other rows of that table, and hdll o22ai's ``B1`` to Y ``fall_power`` at 1.5 ns, have
such valleys too, at the same loads before and after the change.

A node that after the edge only off devices touch, such as the node between a21oi_1's A1 and A2 nfets with both
low, comes to rest by their leakage over milliseconds, and the settling test leaves it out. The energy that its
rise still draws is small: hd a21oi_1's B1 to Y rise with A1 and A2 low gained 0.0096 fJ of 5.667 fJ (0.17%)
between holds of 20 us and 1.28 ms, and a21oi_4's the same share, 0.037 fJ of 22.67 fJ (scratch runs of
2026-12-23).

Checks of the figures that signoff compares only roughly
--------------------------------------------------------

Signoff holds pin capacitance and the sum of an arc's rise and fall energy within a factor of 1.35 of its own
runs. ``tests/test_second_simulation.py`` holds each edge apart: a deck written without elvt's templates drives
inv_1 at a slew of 53 ps into 6.5 fF, and the written ``rise_power``, ``fall_power``, ``rise_capacitance`` and
``fall_capacitance`` at that grid point must lie within 5% of it, ``fall_power`` within 0.05 fJ besides. The two
energies have opposite signs there (4.91 fJ and -1.64 fJ in the committed sample of 2026-12-23), so an exchange
of the edges fails the test.
