Channel select logic
====================

The select logic (module ``sagvane_select``) is placed in the digital core
and runs on the core's 50 MHz clock. It turns an enable and a two-bit
channel number into the one-hot select pins sel0 to sel3 of the mux. Every
select is a register output at dvdd level, so it changes only on a rising
clock edge, and at most one select is high at any time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Core clock, 50 MHz
   * - rst_n
     - input
     - Asynchronous reset, active low, from the core's power-on reset
   * - enable
     - input
     - High to close the requested channel, low to open every channel
   * - channel[1:0]
     - input
     - Number of the requested channel, 0 to 3
   * - sel0 ... sel3
     - output
     - One-hot selects of channels 0 to 3, active high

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

Reset
-----

Every select goes low as soon as rst_n is asserted, without a clock edge,
and stays low while rst_n is low, whatever enable and channel request. The
first rising edge after rst_n is released closes the requested channel.

Hold rst_n low across at least one rising clock edge. A shorter pulse
between two edges opens the old channel only until the next edge, which can
then close a new channel less than one clock later.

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

The limit is the project's row ``break_before_make``, which holds the gap at
every corner, at avdd 3.0 and 3.6 V.

Verification
------------

The self-checking testbench runs the logic in Icarus against a cycle-level
reference model, with directed channel changes, enable toggles and resets
asserted between clock edges, followed by random stimulus with a fixed seed.
It samples the selects every 5 ns from 1 ns after time zero, before the
first clock edge while reset is asserted, and fails on any unknown value, on
two selects high, on any difference from the model and on any channel change
with less than one clock at every select low. Run it with ``tclsh scripts/logic.tcl``,
or through the row ``logic_bench`` with ``signoff sim signoff/sagvane.toml
logic --corner tt``. The bench runs the same testbench twice, on the RTL
and on the routed netlist from ``make flow`` (``6_final.v``) with the PDK's
cell models, and its figure ``failures`` is the sum of both. The cell models
are copied into the run folder without their ``ifnone`` path delays, which
Icarus can't parse, and every one of which is zero in the models. At its
default length of 20000 random cycles (seed 7) each run made 20180 clock
cycles and 82912 checks with no failure (``signoff sim
signoff/sagvane.toml logic --corner tt``, 2026-12-25).

Two planted faults show that the row catches a broken logic. With the gap
dropped (``tests/faults/select_no_gap.patch``) the testbench counted 8214
failures, and with sel0 left high through reset
(``tests/faults/select_reset_high.patch``) it counted 562.
