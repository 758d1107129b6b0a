Select logic flow
=================

The channel select logic (module ``sagvane_select``) is taken from its
SystemVerilog to a routed layout by the PDK's stock OpenROAD flow for
ihp-sg13g2, once with four channels for ``sagvane`` and once with eight for
``sagvane8``. The script ``scripts/flow.tcl`` runs that flow as a build step
(``make flow``) and then judges each routed design, which signoff runs as the
command bench ``flow``. The command bench ``logic`` simulates the routed
netlist as well as the RTL. The block is clocked by the digital core's
50 MHz ``clk`` and drives the level shifters with the registered one-hot
selects ``sel`` and the refresh phases ``refa`` and ``refb``.

Running the flow
----------------

You harden both counts and judge the four-channel build as CI does::

   make flow
   signoff sim signoff/sagvane.toml flow --corner tt

The corner only names the run. The script times the logic at the slow and
fast library corners itself. ``make flow`` runs
``tclsh scripts/flow.tcl harden 4`` and then ``harden 8``. The bench runs
``tclsh scripts/flow.tcl check``, which checks four channels. You can run the
check alone with a count, ``tclsh scripts/flow.tcl check 8`` for the
eight-channel build, and it then writes its reports to the ``check`` folder
of that build. A missing count means four. ``FLOW_HOME`` defaults to
``/opt/orfs/flow``, and ``tclsh scripts/flow.tcl home`` prints the folder in
use.

.. list-table::
   :header-rows: 1

   * - Count
     - Flow configuration
     - Build folder
     - Design nickname
   * - 4
     - ``flow/config.mk``
     - ``build/flow``
     - select
   * - 8
     - ``flow/config8.mk``
     - ``build/flow8``
     - select8

``flow/config8.mk`` sets the count and includes ``flow/config.mk``, so both
builds share every other setting. The count reaches the module's parameter
``CHANNELS`` through the flow's ``VERILOG_TOP_PARAMS``, which the slang front
end passes on as ``-G CHANNELS=8``. The top cell is ``sagvane_select`` in
both builds.

Hardening takes these steps and prints a line as each one starts:

#. It runs the flow stage by stage (synthesis, floorplan, placement, clock
   tree, routing and finishing) with every work, log and result folder in
   the build folder's ``orfs``. The flow's inputs are in ``flow/``.
#. It writes the routed netlist as CDL, joined with the cell library's CDL,
   for LVS.

The check then takes these steps:

#. It reads the detailed router's DRC count after its last iteration.
#. It checks the final GDS with the PDK's maximal KLayout DRC deck
   (``run_drc.py``, density rules off, one thread). The total must equal the
   sum of the deck's rule lines. The deck takes its thread count from
   ``--density_thr`` even with the density rules off, so the script passes
   ``--density_thr=1`` as well as ``--mp=1``.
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
is missing, when the count is neither 4 nor 8, or when a count, status or
slack can't be read. The tests in ``tests/flow.test`` read canned route
metrics, DRC and LVS logs, timing results, testbench summaries and netlist
ports, and a garbled or incomplete one must fail.

Constraints
-----------

Every input comes from the core's registers on ``clk``. The port delays
count from the mean clock arrival at this block's own registers, so they
follow the clock tree that the flow builds. ``rst_n`` is timed like the
other inputs, so the core must release it on ``clk`` from a reset
synchronizer. Its recovery and removal are checked. The selects and the
refresh phases go to level shifters, whose flip time is far longer than a
clock, so the output budget only asks that they settle within half a clock.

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
   * - Input delay on ``rst_n``, ``enable`` and ``channel``
     - 0.5 ns min, 8.0 ns max
   * - Output delay on ``sel``, ``refa`` and ``refb``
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
from the platform's defaults, for both counts.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``VERILOG_TOP_PARAMS``
     - ``CHANNELS 4``, or ``CHANNELS 8`` from ``flow/config8.mk``
     - one module serves both counts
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

These figures are from the tree of commit b5cb874 on 2026-12-26. Both counts
were hardened by ``make flow``. The four-channel build was judged by
``signoff sim signoff/sagvane.toml flow --corner tt`` and the eight-channel
build by ``tclsh scripts/flow.tcl check 8``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Four channels, slow
     - Four channels, fast
     - Eight channels, slow
     - Eight channels, fast
     - Limit
   * - Worst setup slack
     - 9.179 ns
     - 9.548 ns
     - 9.162 ns
     - 9.544 ns
     - at least 0
   * - Worst hold slack
     - 0.396 ns
     - 0.135 ns
     - 0.394 ns
     - 0.135 ns
     - at least 0
   * - Slew, capacitance and fanout violations
     - 0
     - 0
     - 0
     - 0
     - 0

In both builds the worst setup path runs from a select register to its
output port against the 10 ns output budget, and the worst hold path runs
from a bit of the refresh count back to itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - Four channels
     - Eight channels
   * - Detailed-route DRC violations
     - 0
     - 0
   * - KLayout DRC violations, maximal deck (292 rule lines)
     - 0
     - 0
   * - LVS mismatches
     - 0
     - 0
   * - Antenna violations (nets)
     - 0
     - 0
   * - Signal nets without a routed wire
     - 0
     - 0
   * - Total violations
     - 0
     - 0
   * - Cells (without fillers)
     - 97
     - 127
   * - Flip-flops among them
     - 15
     - 19
   * - Cell area
     - 1476.9 um²
     - 1985.0 um²
   * - Hardening, wall time and CPU time
     - 50 s, 60 s
     - 50 s, 62 s
   * - Check, wall time and CPU time
     - 48 s, 48 s
     - 63 s, 64 s
   * - Maximal DRC deck within the check
     - 39 s
     - 54 s

The flip-flops are the selects, the six bits of the refresh count, the two
phases, the two owed edges and the phase that rises next.

.. image:: plots/select_layout.png
   :width: 60%

The picture is drawn from a run's ``6_final.gds`` by
``doc/plots/select_layout.py``. It shows the four-channel layout of a run
made before the refresh phases were added, and the rows without logic hold
fillers.

Limits of the check
-------------------

The maximal KLayout deck runs without its density rules. The flow places no
active or poly fill, and a block this small can't meet the density rules
alone, so they are judged at the IP's top level after fill. With the density
rules on, the PDK's density run finds 9 violations in the GDS of either
count, one on each of AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c.

The flow's own ``make lvs`` is not used, because as installed it exits 0
and writes only that LVS is not supported on this platform. The PDK's
LVS deck is run directly instead.
