Channel select logic
====================

The select logic (module ``sagvane_select``) is placed in the digital core
and runs on the core's 50 MHz clock. It turns an enable and a channel number
into the one-hot selects of the mux, and it gives two refresh phases, refa
and refb, for the bootstrapped switches of the eight-channel variant. Its
parameter ``CHANNELS`` is 4 for ``sagvane`` and 8 for ``sagvane8``, and any
other value stops elaboration. The four-channel build leaves refa and refb
unconnected. Every output is a register output at dvdd level, so it changes
only on a rising clock edge, and at most one select is high at any time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width, four and eight channels
     - Function
   * - clk
     - input
     - 1
     - Core clock, 50 MHz
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low, from the core's power-on reset
   * - enable
     - input
     - 1
     - High to close the requested channel, low to open every channel
   * - channel
     - input
     - 2, 3
     - Number of the requested channel, 0 to 3 or 0 to 7
   * - sel
     - output
     - 4, 8
     - One-hot selects, ``sel[n]`` closes channel n, active high
   * - refa, refb
     - output
     - 1
     - Refresh phases of the bootstrapped switches, active high

Selecting a channel
-------------------

While enable is high, the select of the channel named by channel is high.
When you change channel, the next rising edge drives every select low and
the edge after it raises the new select, so every switch is open for one
clock (20 ns) between two channels. During that clock the idle gate ties the
amplifier's inputs to vocm. If the request changes again during the open
clock, the latest request is the one that closes. A request for the channel
that is already closed changes nothing.

One clock after enable falls, every select is low. When enable rises again,
the requested channel closes on the next rising edge.

Drive enable and channel from the core's clock domain, because the logic
samples them without a synchronizer.

Refresh phases
--------------

The refresh swaps the two phases once every 64 clocks (1.28 us). Count the
rising edges from the first one after rst_n is released, starting at 0.
refa rises on edge 0 and falls on edge 63, refb rises on edge 64 and falls
on edge 127, refa rises again on edge 128, and so on. Each phase is high for
63 clocks, and both are low for one clock at every swap.

A phase edge never falls on a clock edge where the selects change. A phase
edge that is due on such an edge is taken on the next edge where the
selects hold. A rise also waits for one whole clock after the fall, so a late
fall delays the rise with it. For example, a channel change that opens the
selects on edge 63 and closes the new one on edge 64 moves the fall of refa
to edge 65 and the rise of refb to edge 66. The count runs on regardless,
so the next swap is again on edges 127 and 128, and a late swap shortens the
phase that it raised.

.. list-table::
   :header-rows: 1

   * - Timing of refa and refb
     - Value
   * - Swap period
     - 64 clocks, a fall on the count's edge 63 and a rise on edge 0
   * - High time of a phase
     - 63 clocks, less the delay of a late rise
   * - Both phases low at a swap
     - at least one clock
   * - Delay of a phase edge
     - one clock for each consecutive edge on which the selects change, and one more for a rise after a late fall
   * - First rise of refa after reset
     - edge 0, or the first edge after it on which the selects hold
   * - In reset
     - both low

When a channel is requested through reset, the selects close on edge 0 and
refa rises on edge 1. If the selects change on every edge for longer than a
swap period, both phases hold, one owed fall and one owed rise are kept, and
the swaps that fall due in the meantime are dropped. Selects that change on
every edge therefore stop the refresh, so the core must let them hold on
some edges in every swap period.

Reset
-----

Every select and both refresh phases go low as soon as rst_n is asserted,
without a clock edge, and stay low while rst_n is low, whatever enable and
channel request. The first rising edge after rst_n is released closes the
requested channel, and the refresh count starts again from that edge.

Hold rst_n low across at least one rising clock edge. A shorter pulse
between two edges opens the old channel only until the next edge, which can
then close a new channel less than one clock later.

Simulating in ngspice
---------------------

``make logic`` compiles the module with Icarus into
``build/logic/select.vvp`` (four channels) and ``build/logic/select8.vvp``
(eight channels) for ngspice's d_cosim. d_cosim takes the inputs of the top
module, then its outputs, each in the order of the port list, and it maps a
vector port from its leftmost bit down, so ``channel[1:0]`` is connected as
``channel1 channel0``. The channel testbench connects the four-channel image
as shown below, and the eight-channel image takes the same order with three
channel bits and eight selects.

.. list-table::
   :header-rows: 1

   * - Image
     - d_cosim inputs
     - d_cosim outputs
   * - select.vvp
     - clk, rst_n, enable, channel[1], channel[0]
     - sel[3], sel[2], sel[1], sel[0], refa, refb
   * - select8.vvp
     - clk, rst_n, enable, channel[2], channel[1], channel[0]
     - sel[7] down to sel[0], refa, refb

Break-before-make gap
---------------------

The gap is the time from the old channel's last gate turning off (en falling
and enb rising through avdd/2) to the new channel's first gate turning on. It
is one clock plus the level shifter's turn-on delay less its turn-off delay.
The ``channel`` testbench runs the logic in Icarus under ngspice's d_cosim,
walks through channels 0, 1, 2, 3 and back to 0, and prints the smallest gap
of the four changes (``break_ns``) and the longest time from a select pin
falling through dvdd/2 to its last gate off (``turn_off_ns``). The OTA, CMFB
and rnet are extracted, and the other blocks are simulated from their
schematics.

The figures below are from ``signoff run signoff/sagvane.toml`` at commit
cff499f on 2026-12-25, which runs the testbench at each corner's own supply
and again at avdd 3.0 and 3.6 V. Each gives the worst of the corner's runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Break-before-make gap
     - at least 10 ns
     - 19.5 ns (3.0 V)
     - 17.7 ns (3.6 V)
     - 18.8 ns (3.0 V)
   * - Turn-off from the select pin
     -
     - 2.9 ns (3.6 V)
     - 11.3 ns (3.6 V)
     - 2.7 ns (3.0 V)

At ss_cold with avdd 3.6 V and dvdd 1.08 V the level shifter turns off
slowest, 11.3 ns against 4.8 ns at 3.0 V, which takes the gap from 21.1 ns
down to 17.7 ns.

The refresh phases leave the selects' timing unchanged. With the module as
it is now, ``signoff sim signoff/sagvane.toml channel --corner tt`` at commit
b5cb874 on 2026-12-26 gave a gap of 19.451 ns at avdd 3.0 V and a route
error of 0.00036%, the same as the run above.

The limit is the project's row ``break_before_make``, which holds the gap at
every corner, at avdd 3.0 and 3.6 V.

Verification
------------

The self-checking testbench runs the logic in Icarus against a cycle-level
reference model of the selects and the refresh, with directed channel
changes, enable toggles, resets asserted between clock edges, channel
changes placed on the edges of a swap and selects that change on every edge
for three swap periods, followed by random stimulus with a fixed seed. The random stimulus has calm stretches of one to four swap
periods, so that the swap period can be timed. Its parameter ``CHANNELS``
sets the count, and ``NETLIST`` places the routed netlist, which has its
count built in, instead of the RTL.

The testbench samples the outputs every 5 ns from 1 ns after time zero,
before the first clock edge while reset is asserted, and fails on any of
these:

* an unknown value on any output, or any difference from the model
* two selects high, or a channel change with less than one clock at every
  select low
* a refresh phase high in reset, or both phases high together
* a phase rising less than one clock after both phases went low, or out of
  turn (refa first after reset, then refb, then refa)
* a phase edge on a clock edge where the selects change
* a swap less than 64 clocks after a swap on time, or two swaps on time in a
  row that are not exactly 64 clocks apart, where a swap is on time when the
  selects held on its rising edge and the two edges before it
* a swap more than 64 clocks after the one before plus the number of select
  changes in between, or a first rise of refa later than the select changes
  since reset allow

Run it with ``tclsh scripts/logic.tcl`` for four channels or
``tclsh scripts/logic.tcl 8`` for eight, or through the row ``logic_bench``
with ``signoff sim signoff/sagvane.toml logic --corner tt``, which runs four
channels. The bench runs the same testbench twice, on the RTL and on the
routed netlist of the same count from ``make flow`` (``6_final.v``) with the
PDK's cell models, and its figure ``failures`` is the sum of both. It fails
when the routed netlist's select port is not as wide as the count. The cell
models are copied into the run folder without their ``ifnone`` path delays,
which Icarus can't parse, and every one of which is zero in the models.

At the default length of 20000 random cycles (seed 7), on the tree of commit
b5cb874 on 2026-12-26, each run gave the figures below with no failure. The
four-channel run is from ``signoff sim signoff/sagvane.toml logic --corner
tt`` and the eight-channel one from ``tclsh scripts/logic.tcl 8``.

.. list-table::
   :header-rows: 1

   * - Count
     - Clock cycles
     - Checks, RTL and routed netlist each
     - Refresh swaps
     - Periods timed
     - Failures
   * - 4
     - 20856
     - 106428
     - 336
     - 177
     - 0
   * - 8
     - 21076
     - 107895
     - 339
     - 169
     - 0

Three planted faults show that the row catches a broken logic. Each was
applied to a copy of the tree of commit b5cb874, where
``tclsh scripts/logic.tcl`` counted the failures below on the RTL. The routed
netlist in the copy was that of the correct logic and counted none.

.. list-table::
   :header-rows: 1

   * - Fault
     - Four channels
     - Eight channels
   * - Gap dropped (``tests/faults/select_no_gap.patch``)
     - 5547
     - 6963
   * - sel0 high through reset (``tests/faults/select_reset_high.patch``)
     - 583
     - 592
   * - Phases high together for one clock at every swap (``tests/faults/select_refresh_overlap.patch``)
     - 60556
     - 58496
