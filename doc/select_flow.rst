Select logic flow
=================

The channel select logic (module ``sagvane_select``) is taken from its
SystemVerilog to a routed layout by the PDK's stock OpenROAD flow for
ihp-sg13g2. The script ``scripts/flow.tcl`` runs that flow as a build step
(``make flow``) and then judges the routed design, which signoff runs as the
command bench ``flow``. The command bench ``logic`` simulates the routed
netlist as well as the RTL. The
block is clocked by the digital core's 50 MHz ``clk`` and drives the level
shifters with the registered one-hot selects ``sel0`` to ``sel3``.

Running the flow
----------------

You harden the logic and judge it as CI does::

   make flow
   signoff sim signoff/sagvane.toml flow --corner tt

The corner only names the run. The script times the logic at the slow and
fast library corners itself. ``make flow`` runs
``tclsh scripts/flow.tcl harden``, and the bench runs
``tclsh scripts/flow.tcl check``, which can also be run alone and then
writes its reports to ``build/flow/check``. ``FLOW_HOME`` defaults to
``/opt/orfs/flow``, and ``tclsh scripts/flow.tcl home`` prints the folder in
use.

Hardening takes these steps and prints a line as each one starts:

#. It runs the flow stage by stage (synthesis, floorplan, placement, clock
   tree, routing and finishing) with every work, log and result folder in
   ``build/flow/orfs``. The flow's inputs are in ``flow/``.
#. It writes the routed netlist as CDL, joined with the cell library's CDL,
   for LVS.

The check then takes these steps:

#. It reads the detailed router's DRC count after its last iteration.
#. It checks the final GDS with the PDK's maximal KLayout DRC deck
   (``run_drc.py``, density rules off, one thread). The total must equal the
   sum of the deck's rule lines.
#. It compares the final GDS with the flow's CDL by the PDK's own KLayout
   LVS deck (``run_lvs.py``, deep mode). A run that does not match counts as
   one violation.
#. It opens the final database once for each corner in its own openroad
   session, extracts the parasitics, reads the constraints with a 5% derate
   on every cell and net, and reports the worst setup and hold slack and
   the slew, capacitance and fanout violations. The same session counts
   antenna violations and signal nets without a routed wire.
#. It prints every figure as ``name = value`` and ends with ``violations``,
   ``setup_slack_ns`` and ``hold_slack_ns``, each the worst over both
   corners.

The script exits non-zero when a flow stage fails, when a result or report
is missing, or when a count, status or slack can't be read. The tests in
``tests/flow.test`` read canned route metrics, DRC and LVS logs, timing
results and testbench summaries, and a garbled or incomplete one must fail.

Constraints
-----------

Every input comes from the core's registers on ``clk``. The port delays
count from the mean clock arrival at this block's own registers, so they
follow the clock tree that the flow builds. ``rst_n`` is timed like the
other inputs, so the core must release it on ``clk`` from a reset
synchronizer. Its recovery and removal are checked. The selects go to the
level shifters, whose flip time is far longer than a clock, so the output
budget only asks that they settle within half a clock.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock period on ``clk``
     - 20 ns
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Derate on cells and nets
     - 0.95 early, 1.05 late
   * - Input delay on ``rst_n``, ``enable`` and ``channel[1:0]``
     - 0.5 ns min, 8.0 ns max
   * - Output delay on ``sel0`` to ``sel3``
     - 0 ns min, 10 ns max
   * - Driver of every input, ``clk`` included
     - sg13g2_buf_4
   * - Load on every output
     - 20 fF
   * - Slow corner
     - sg13g2_stdcell_slow_1p08V_125C, extracted R and C times 1.11
   * - Fast corner
     - sg13g2_stdcell_fast_1p32V_m40C, extracted R and C times 0.89

The flow's extraction rules hold one nominal corner. The slow and fast
corners scale them by 11%, about the distance of the maximum and minimum RC
corners from nominal that the sign-off tool's timing help gives for this
PDK.

Flow settings
-------------

The flow keeps its stock scripts. These settings in ``flow/config.mk`` differ
from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - the flow repairs timing at both library corners
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair aims above zero
   * - ``DIE_AREA``, ``CORE_AREA``
     - 140.64 by 142.38 um, core inset by 20.16 um
     - the power ring needs a core of 100 um and 20 um around it
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - timing is repaired after the constraints are read again against the built tree
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 also holds on the clock tree
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the tracks lie on the cell grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - used with the tracks above to shorten routing
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells break rule M1.b
   * - ``OR_SEED``, ``NUM_CORES``
     - 7, 2
     - repeatable runs

Results
-------

These figures were printed by ``make flow`` and then
``signoff sim signoff/sagvane.toml flow --corner tt`` on 2026-12-25.
Hardening took 44 s and the check 50 s, of which the maximal DRC deck took
37 s and LVS 6 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 9.157 ns
     - 9.546 ns
     - at least 0
   * - Worst hold slack
     - 0.382 ns
     - 0.125 ns
     - at least 0
   * - Slew, capacitance and fanout violations
     - 0
     - 0
     - 0

The worst setup path runs from a select register to its output port against
the 10 ns output budget. The worst hold path runs between two select
registers at the fast corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Detailed-route DRC violations
     - 0
   * - KLayout DRC violations, maximal deck
     - 0
   * - LVS mismatches
     - 0
   * - Antenna violations (nets)
     - 0
   * - Signal nets without a routed wire
     - 0
   * - Total violations
     - 0
   * - Cells (without fillers)
     - 24
   * - Cell area
     - 426.4 um²

The 24 cells are four reset flip-flops, nine gates, eight port buffers and
three clock buffers.

.. image:: plots/select_layout.png
   :width: 60%

The picture is drawn from a run's ``6_final.gds`` by
``doc/plots/select_layout.py``. The logic sits at the middle of the right
half of the core, and the rest of the rows hold fillers.

Limits of the check
-------------------

The maximal KLayout deck runs without its density rules. The flow places no active
or poly fill, and a block this small can't meet the density rules alone, so
they are judged at the IP's top level after fill. With the density rules
on, the same GDS has 15 violations, all of them density rules.

The flow's own ``make lvs`` is not used, because as installed it exits 0
and writes only that LVS is not supported on this platform. The PDK's
LVS deck is run directly instead.
