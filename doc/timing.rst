Timing
======

Design
------

elvt writes NLDM tables of delay, output transition and internal energy for every arc of a cell, indexed by input
slew and output load. All the points of a cell run on one loaded arc deck, in one session, with the slew, the load
and the side inputs as parameters (see the engine page). Each point ramps one input up and back down, so one
transient run gives both output edges of the arc. The tables start on a fixed grid, and elvt adds index points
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

``decks/arc.sp`` holds the cell as one instance with VPWR and VPB at the supply voltage and VGND and VNB at 0, a
piecewise-linear source on every input and a capacitor from the output to ground. It takes the
same model includes, netlist and ``.temp`` as the state deck of the leakage page, and it sets no gmin, so ngspice's
default applies.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Meaning
   * - ``start``
     - the time at which the input starts to rise, 0.1 ns
   * - ``ramp_rise``, ``ramp_fall``
     - the full-swing times of the input's rising and falling ramps
   * - ``settle``
     - the time that the input holds after each ramp
   * - ``load``
     - the output capacitor
   * - ``level_<pin>``
     - the input's resting level, 0 or 1. The side inputs rest at their side state and the switching input at 0.
   * - ``switch_<pin>``
     - 1 for the switching input and 0 for the others

The switching input therefore rests low until ``start``, ramps up over ``ramp_rise``, holds for ``settle``, ramps
down over ``ramp_fall`` and holds for ``settle`` again. The middle of the run is the end of the first hold. The
ramps are straight, so that the time between the slew thresholds of a ramp equals the table's index slew times
``slew_derate_from_library``. The full-swing time of a ramp is the index slew times the derate, divided by the
distance between the lower and the upper slew threshold.

Thresholds, units and the operating condition come from the header of the kit's shipped Liberty,
``sky130_fd_sc_hd__tt_025C_1v80.lib``, and ``elvt merge`` writes the same header into the merged library.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Header attribute
     - Value in the kit
   * - input and output thresholds, rise and fall
     - 50%
   * - lower and upper slew thresholds, rise and fall
     - 20% and 80%
   * - ``slew_derate_from_library``
     - 1
   * - ``time_unit``, ``capacitive_load_unit``
     - 1 ns, 1 pF
   * - operating condition
     - ``tt_025C_1v80``, 1.8 V, 25 C

Measurements
------------

The delay of an edge is the time from the input's crossing of its threshold to the output's crossing of its own,
each found by linear interpolation between samples and searched from the start of the edge's half of the run. The
transition is the time between the output's lower and upper slew thresholds, divided by the derate. The first edge
is read from ``start`` and the second from the middle of the run.

The time step of the transient is a twentieth of the longer ramp, at most 5 ps, and the run stops 20 steps after the
second hold, rounded to four significant digits. The transient command gives no tmax, so ngspice takes the time
step as its largest step.

Settling
--------

Each hold starts at the larger of 1 ns and three times the longer ramp plus 20 kOhm times the load. The output must
lie within 0.1% of the swing of a rail at the middle and at the end of the run, since the energy takes off the
leakage read at the end of each half. When it does not, the holds are doubled and the point is run again. A point has
at most ``SETTLE_TRIES`` (5) runs in all, and a point without a clean run in that many stops the cell with the
messages of every try. An output that does not change between the start and the middle stops the cell too.

The ngspice 45 stall
--------------------

ngspice 45 can stall on a settled circuit at a breakpoint, where it takes a step of 1e-23 s and gives up with
"Timestep too small ... trouble with node vc#branch". This happened on 3 of about 1,000 points of nand3_1 (the
nand3_1 build of ``make lib``). When a run fails with "timestep too small", the holds are lengthened by 17%, which moves
the breakpoints and leaves the measured edges as they were, and the point is run again. These runs count among the
``SETTLE_TRIES``, and a failed run never gives a value. tmax is left to ngspice because, with an explicit tmax,
ngspice 45 stalled the same way on a last step at the stop time on some points.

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

Starting from 10 by 10, ``make lib`` ended with these grids of slews by loads.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Arc
     - Grid
   * - inv_1, A to Y
     - 14 by 18
   * - nand3_1, A to Y
     - 12 by 17
   * - nand3_1, B to Y
     - 12 by 14
   * - nand3_1, C to Y
     - 12 by 14

Pin capacitance
---------------

The capacitance of an input is the charge that its source delivers over the swing, read at the middle slew of the
final grid and its smallest load. The rising value takes the charge from ``start`` to the middle of the run, and the
falling value the charge from the middle to the end. A pin's ``rise_capacitance`` and ``fall_capacitance`` are the
largest over its arcs, and its ``capacitance`` is their mean. The output's ``max_capacitance`` is the largest load
of any of the cell's tables.

Internal power
--------------

The energy of an edge is the energy that VPWR and VPB deliver over that half of the run, less the leakage power read
at the end of the half times its length, and less the load's C V^2 on the half in which the output rises. The
tables ``rise_power`` and ``fall_power`` follow the output's edge and are written in ``internal_power`` groups of the
output pin, one for each arc and side state, in the library's capacitance unit times its voltage unit squared,
1 pJ.

Checks of the figures that signoff compares only roughly
--------------------------------------------------------

Signoff holds pin capacitance and the sum of an arc's rise and fall energy within a factor of 1.35 of its own
runs. ``tests/test_second_simulation.py`` holds each edge apart: a deck written without elvt's templates drives
inv_1 at a slew of 53 ps into 6.5 fF, and the written ``rise_power``, ``fall_power``, ``rise_capacitance`` and
``fall_capacitance`` at that grid point must lie within 5% of it, ``fall_power`` within 0.05 fJ besides. The two
energies have opposite signs there (4.86 fJ and -1.59 fJ in the committed sample), so an exchange of the edges fails the test.
