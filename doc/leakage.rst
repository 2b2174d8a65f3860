Leakage
=======

Design
------

The leakage of a cell is written state by state. For each of the 2^n input states, elvt solves the DC operating
point of the cell's transistor netlist with the supplies at their rails and reads the current of each supply
source. The power that a supply pin draws is its voltage times the current that its source delivers. The states
of one cell are points of one session on one loaded deck (see the engine page), in binary order with the first input
as the most significant bit, and each state is named by its ``when`` string, such as ``A&!B&C``.

Until the fitted model exists, the values that elvt writes are those of this direct run. The leakage from the
method of the thesis (section 4.2.1) stands on ``signoff/pending`` as ``elvt:leakage:method``.

The state deck
--------------

``decks/state.sp`` holds the cell as one instance with a voltage source on every supply pin and every input.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - models
     - the includes of the kit's ``tt`` section of ``libs.tech/combined/sky130.lib.spice``
   * - netlist
     - the cell's subcircuit, written to ``build/netlists/``, from ``sky130_fd_sc_hd.spice`` as it stands or from
       ``sky130_fd_sc_hdll.cdl`` as the next section gives it
   * - VPWR and VPB
     - the operating condition's voltage from the kit's Liberty header, 1.8 V
   * - VGND and VNB
     - 0 V
   * - inputs
     - ``level_<pin>`` times the supply voltage, with ``level_<pin>`` 0 or 1 set for each state by ``alterparam``
   * - ``.temp``
     - the operating condition's temperature, 25 C
   * - ``.option gmin``
     - 1e-15 S
   * - analysis
     - ``op``, reading ``vvpwr#branch``, ``vvpb#branch``, ``vvgnd#branch`` and ``vvnb#branch``

The hdll cells come from the kit's CDL, which ngspice cannot read as it stands, since it names the models without
their library prefix and gives ``topography=normal``. ``netlist.py`` writes each CDL transistor line as signoff
simulates it, an instance of the kit's model ``sky130_fd_pr__<model>`` with ``w``, ``l``, ``mult``, ``sa``, ``sb``
and ``sd`` kept and ``topography``, ``area`` and ``perim`` dropped. A line with ``m=N`` becomes N instances named
``<name>_1`` to ``<name>_N``, where signoff keeps ``m=N`` on one instance. The two forms gave the same state powers
of hdll nand3_2 within 0.34%, the largest on ``!A&!B&!C`` at 0.095 pW (both decks run on 2026-12-23). The stress
terms matter: hdll inv_1 at ``!A`` draws 0.101 pW with them and 0.225 pW without, which
``tests/test_hand_leakage.py`` checks on a deck written apart from elvt's templates.

ngspice's default gmin of 1e-12 S across each junction would carry 1.8 pA at 1.8 V, more than the channel current
of an off nfet_01v8 ("elvt: architecture", section 3). ngspice gives a source's current as the current into its positive node,
so a supply that delivers power reads negative, and elvt takes the power of pin P as minus its level times that
current. The power of a state is the signed sum of these powers over the supply pins, so a pin that sinks current
lowers it. VGND and VNB sit at 0 V and add nothing. inv_1 at ``!A`` is such a state, since VPB sinks 1.4e-17 A there
and takes 0.025 fW off the 0.225 pW that VPWR delivers. A state whose supplies deliver no net power stops the cell
with an error, since a cell of transistors cannot give power back.

A state that fails in ngspice stops the cell with ngspice's message, and no Liberty is written for it.

What the Liberty holds
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attribute
     - Value
   * - ``leakage_power`` group
     - one a state, with its ``when``, ``related_pg_pin : "VPWR"`` and the state's power
   * - ``cell_leakage_power``
     - the mean of the states' powers, each state equally likely
   * - ``elvt_mean_leakage_sigma_l``
     - the same mean under a spread of drawn length, 5% in ``make lib``, declared by ``define`` in the header (see
       the variation page)
   * - unit
     - the kit header's ``leakage_power_unit``, 1 nW, with six significant digits

The state's power sits on VPWR because OpenSTA 3.1 leaves out every ``leakage_power`` group whose ``related_pg_pin`` is the
nwell pin VPB, and the library's tap cells tie VPB to VPWR. ``tests/test_sta.py`` writes inv_1 with state powers
rounded from its direct run (0.225 pW at ``!A``, and 0.0082 pW on VPWR with 2.72 pW on VPB at ``A``), whose state
mean is 1.4766 pW, and reads the leakage of a one-cell design from OpenSTA's ``report_power``. With one group a
state and pin, OpenSTA reported 0.1166 pW, the VPWR share alone. With one group a state, it reported 1.4766 pW.
The test keeps both forms, so a change in OpenSTA's reading shows.

The committed samples hold these values, written by ``make sample`` from ``make lib`` at tt_025C_1v80 on
2026-12-23. Each row gives the cell's lowest and highest state and its mean over the states, in pW.

.. list-table::
   :header-rows: 1
   :widths: 30 10 22 22 16

   * - Cell
     - States
     - Lowest
     - Highest
     - Mean
   * - sky130_fd_sc_hd__inv_1
     - 2
     - 0.2249 (``!A``)
     - 2.728 (``A``)
     - 1.476
   * - sky130_fd_sc_hd__nand2_1
     - 4
     - 0.06198 (``!A&!B``)
     - 5.456 (``A&B``)
     - 1.49
   * - sky130_fd_sc_hd__buf_1
     - 2
     - 2.791 (``!A``)
     - 2.791 (``A``)
     - 2.791
   * - sky130_fd_sc_hd__nand3_1
     - 8
     - 0.05932 (``!A&!B&!C``)
     - 8.184 (``A&B&C``)
     - 1.148
   * - sky130_fd_sc_hd__nor4_1
     - 16
     - 0.1781 (``!A&B&C&!D``)
     - 2.728 (``!A&!B&!C&D``)
     - 1.502
   * - sky130_fd_sc_hdll__inv_1
     - 2
     - 0.1008 (``!A``)
     - 0.6303 (``A``)
     - 0.3656
   * - sky130_fd_sc_hdll__nand2_1
     - 4
     - 0.04774 (``!A&!B``)
     - 1.261 (``A&B``)
     - 0.3827
   * - sky130_fd_sc_hdll__buf_1
     - 2
     - 1.599 (``!A``)
     - 1.599 (``A``)
     - 1.599
   * - sky130_fd_sc_hdll__nand3_1
     - 8
     - 0.04753 (``!A&!B&!C``)
     - 1.891 (``A&B&C``)
     - 0.3144
   * - sky130_fd_sc_hdll__nor4_1
     - 16
     - 0.1065 (``A&B&C&!D``)
     - 0.6302 (``!A&!B&!C&D``)
     - 0.3941

When the output is low, the off pfets' drain-to-bulk current flows from the n-well and carries nearly all the
leakage. ``benchmarks/solver_noise.py`` prints the powers by pin, and at its default tolerances VPB draws 2.720 pW
of inv_1's total at ``A`` and 8.159 pW of nand3_1's total at ``A&B&C``. ``tests/test_hand_leakage.py`` compares the
sample's inv_1 value at ``!A`` with a deck of two transistors written apart from elvt's templates, within 1%.

The states proof
----------------

``elvt proof states`` runs under signoff, once for each cell in ``signoff/hd.toml`` and ``signoff/hdll.toml``, and
checks the merged library against fresh transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Source
   * - device models
     - ``--header``, by default ``$SIGNOFF_HEADER``, included in place of the kit's section
   * - netlist
     - ``--netlist``, by default ``$SIGNOFF_NETLIST``, the netlist that signoff simulates. The input pins are
       those of its ports that the Liberty marks as inputs, in the netlist's order.
   * - supply and temperature
     - ``$SIGNOFF_VDD`` and ``$SIGNOFF_TEMP``, both required
   * - written values
     - the cell's ``leakage_power`` groups in ``--liberty``, each read by its ``when`` and ``related_pg_pin`` and
       scaled by the library's ``leakage_power_unit``
   * - run folder
     - ``$SIGNOFF_DIR``, or ``build/proof/<cell>`` outside signoff

Each state is built into its own deck and its own session, with no cache, so that nothing of the characterisation
run is reused. The proof then compares the written and the fresh value of each state as totals. The written total is
the sum of the state's groups over all pins, and a state without a group counts as written 0. The fresh total is the
state's power as the design section defines it. A group for a state that the cell lacks, a ``related_pg_pin`` that
is not a supply pin, two groups for one state and pin, or a state whose supplies deliver no net power in the fresh
run stops the proof with an error.

A state's excess is its error less its bound, the larger of 5% of the fresh value and a floor. Two bounds are
checked on every state.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Figure
     - Bound
     - Unit
     - Origin
   * - ``state_worst_excess``
     - 5% or 1 pW
     - pW
     - the specification
   * - ``state_worst_excess_fw``
     - 5% or 0.1 fW
     - fW
     - the project's own, tighter bound

Each figure is the largest excess over the cell's states, printed as 0 when every state lies inside. Its rows in
``signoff/hd.toml`` allow at most 0. The proof also prints ``states_compared``, ``state_worst_error_pct`` and a table
of every state with its written and fresh totals and the fresh power by pin.

The floor of 1 pW lets almost any state of these cells pass, since most of them lie under it. The tighter floor is
four times the largest change in any state's pin power when the solver tolerances were tightened to
``reltol=1e-6``, ``abstol=1e-20`` and ``vntol=1e-10`` on inv_1 and nand3_1. That change is 0.025 fW, on
nand3_1 at ``A&B&C`` on VPB (measured by ``benchmarks/solver_noise.py``). The gmin of the deck moves the states far
more, by 3 to 12 fW when it goes from 1e-15 to 1e-16 S (measured with the state decks of inv_1 and nand3_1 at both
values). The gmin is a setting of the specification, not noise, so the floor does not allow for it.

While the written values come from the direct run, the proof checks the writer, meaning the ``when`` strings, the
pins and the units, against runs on signoff's own header and netlist. The ``when_swap`` fault exchanges the
``when`` strings of hd nand3_1's states with all inputs low (0.059 pW) and all high (8.18 pW) in the writer, and
signoff's fault entry expects the ``state_worst_excess_nand3_1`` row to fail.
