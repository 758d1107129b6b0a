Design notes
============

Each note records a design failure that was met while the channel was
built and its core drawn, its cause and the fix. Block figures come from
block testbenches run outside CI with ``signoff sim``. Channel figures come
from ``signoff sim`` or ``signoff run``, on the schematic unless the note
says extracted.

Amplifier core
--------------

Output common mode 165 mV high
   In the first cut the NMOS mirrors were 1 um long. Their current moved
   strongly with drain voltage, so the pb mirror and the fixed CMFB source
   ran 17% high, and the CMFB pairs' drains sit at different voltages (cmc
   against avdd). The NMOS sources were made 4 um long, the CMFB devices
   2 um long, and the fixed source was drawn as 3.5 units instead of 3.6 to
   absorb the 3% left in the pb mirror. The error is now 12 mV or less.

Common-mode loop too slow against the differential loop
   With gm1 at 153 uA/V and Cc at 1.5 pF, f_cm/f_dm came out at 0.66 to 0.93
   over the corners. Raising the CMFB transconductance with less degeneration
   would have pushed each pair past half its tail at 0.5 V. gm1 and Cc were
   lowered together instead (about 128 uA/V and 1.25 pF), which keeps f_dm
   near 5 MHz. The ratio now spans 0.87 to 1.16. Its spread is set by rppd
   moving against gm1 over the corners.

CMFB tail out of saturation
   With 10u/2u pair devices, the tail had 0.195 V at ss_cold with a gate at
   1.15 V. The pairs went back to 14u/2u, which leaves 0.23 V against a
   saturation voltage of about 0.19 V. This is the thinnest headroom in the
   channel.

CMFB tail still too close to triode, and pairs steering over half a tail
   The ``headroom`` testbench gave 45.5 mV above vdsat on the CMFB tails at
   ss_cold with an output at 1.15 V (92 mV at tt), and the ``cmfb``
   testbench gave 52.8% and 51.9% of a tail steered at 0.5 V at the two
   cold crossings with bcs passives. The tail's vdsat is set by the 20u/4u,
   10 uA bias unit, so headroom had to come from the pairs' gate drive. The
   steered share is about 0.5 V times G_cmfb/2 over the tail current, and
   G_cmfb is held by the f_cm/f_dm row, so only more tail current could
   lower it. Four attempts were simulated:

   .. list-table::
      :header-rows: 1

      * - Pair
        - Tail
        - Degeneration
        - Worst share
        - Headroom, ss_cold
        - f_cm/f_dm
      * - 28u/2u
        - 30 uA
        - 143 squares
        - 36.7%
        - 62 mV
        - not run
      * - 84u/2u
        - 30 uA
        - 147 squares
        - 37.7%
        - 123 mV
        - not run
      * - 84u/2u
        - 30 uA
        - 132 squares
        - 41.3%
        - 125 mV
        - 0.865 to 1.199
      * - 84u/2u, 12 fingers
        - 30 uA, 12 fingers
        - 136 squares (35 kOhm)
        - 40.3%
        - 124 mV
        - 0.845 to 1.173

   The last is built. The fixed source MF grew to 48.5u for the 50 uA excess,
   and the supply current rose from 0.255 mA to 0.285 mA.

CMFB tails that did not mirror the bias unit
   The first 60u/4u tails were drawn as four 15 um fingers. They moved the
   output common mode by -33 mV and cut the headroom at ss_cold to 95 mV,
   because 15 um fingers do not mirror the bias unit's 5 um fingers. The
   tails are now twelve 5 um fingers, like the unit.

Gain 0.25% high at tt
   The rin of the first cut assumed 200 Ohm of gate resistance, and the
   finished gate has about 60 Ohm. Each rin unit was lengthened from 75.44 um
   to 75.63 um, which brings the gain at tt to -2.000.

Falling output starved at the end of a full-scale step
   With 60 uA in each output sink, the extracted channel settled a 2 V
   step at ff_hot and vicm 2.15 V in 277.4 ns, and almost all of the
   overshoot was on the falling output (60 mV against 9 mV on the rising
   one). On that side the first stage's output rises, the output PMOS
   nearly cuts off, and the fixed sink goes on pulling the output down
   while the Miller capacitor brings the gate back. rf takes about 4.6 uA
   of common-mode current out of each output stage at rest and 11.4 uA at
   the low end of the swing at vicm 2.15 V, which leaves the sink even
   less margin. The 0.1% settling time then hinged on whether one ring
   peaked past the 2 mV band. The sinks M8 and M9 were raised to 160u/4u
   (eight tail units, 80 uA), and the second stage keeps its 120u/1u.
   On the schematic (``signoff sim signoff/sagvane.toml settle --corner
   CORNER --schematic``, 2026-12-25) the settling times are 190 and 210 ns
   at tt, 217 and 202 ns at ss_cold and 209 and 220 ns at ff_hot (vicm
   1.15 and 2.15 V), against 227 to 231 ns with 60 uA. A trial with
   100 uA gave 230.6 ns at ss_cold, because the larger sink slows the
   rising side's recovery, so 80 uA was kept. Both phase margins and the
   headroom row hold (dm 68.7 to 73.1 deg, cm 66.7 to 79.5 deg, headroom
   124 mV at ss_cold). The supply current at tt rose from 0.285 mA to
   0.324 mA (``signoff sim signoff/sagvane.toml supply --corner tt
   --schematic``).

Fixed CMFB source with the reference's finger width
   Every mirror of the OTA was redrawn with the bias reference's 5 um
   fingers. The same was tried on the CMFB's fixed source MF, as ten 5 um
   fingers (50u/1u) in place of ten 4.85 um fingers. The outputs' common
   mode then rose by 37 mV at ss_cold (1.190 V against 1.152 V at the low
   output, ``signoff sim signoff/headroom.toml headroom --corner ss_cold``),
   because MF's 4.85 units trim the 3% that the pb mirror runs high. MF
   keeps its 4.85 um fingers.

Mux and control
---------------

Uneven gate resistance
   The first gate at 40u NMOS and 80u PMOS peaked at 144 Ohm near 2.0 V at
   ss_cold. A 1:3 NMOS to PMOS width ratio flattens the on-resistance over
   0.9 to 2.4 V.

ESD leakage over its share
   With the PMOS clamp 0.6 um long, one stage leaked 1.76 nA at ff_hot with
   the pad at 0.9 V, mostly subthreshold current of the PMOS. A 1 um length
   brings it to 0.69 nA.

Monitor threshold and current
   A 1u/1u sense NMOS tripped at 0.48 V at ff_hot, since its threshold alone
   is low there. The 0.4u/5u device lifts the trip by its overdrive, to 0.72
   to 0.92 V over the corners. Two 20 um PMOS loads drew 1.23 uA at ff and
   -40 C, and four 30 um loads in series draw at most 0.41 uA.

Level shifter that never flips
   Below about 1.55 um of pull-down width, the latch does not flip at ss,
   -40 C, avdd 3.6 V and dvdd 1.08 V. The pair is 2.4 um wide, 1.5 times
   that width.

avdd tone on the gate resistance
   With en at avdd, the NMOS gate drive gave 159 Ohm/V at ss_cold and 1.65 V,
   against about 60 Ohm/V that the supply-rejection budget leaves. The en
   buffer of each level shifter now runs from avdd through an 800 kOhm rppd
   and 10 pF of cap_cmim, a pole near 20 kHz, and the gate was widened by
   1.2 times. The block testbench gave 42 to 45 Ohm/V at ss_cold. The rest
   comes from the PMOS bulk, which sits at avdd and which the filter cannot
   reach.

Channels on during the avdd ramp
   In the ``sequence`` testbench with avdd ramping from 0 and dvdd absent,
   every gate conducted for about 0.5 us while avdd passed 1.1 to 1.5 V.
   The monitor's sense node starts low and is pulled up only by its weak
   PMOS load, so hold was low early in the ramp, and every latch settled on.
   A 55 fF cap_cmim from avdd to the monitor's sense node lifts it with the
   supply, so hold follows avdd from about 0.7 V. A 55 fF cap_cmim from avdd
   to each latch's xb node makes the latch power up off.

Layout
------

rppd without EXTBlock
   Magic's GDS style for the kit wrote no EXTBlock (111/0) over rppd,
   because it writes the resistor body only as PolyRes. The kit's LVS deck
   then found no resistor. Each layout script gives its resistor cells an
   EXTBlock mask hint where the kit's own cell draws it, 0.2 um past the
   body's sides and 0.18 um past the poly ends.

Gate ends that failed the pSD rules
   The OTA's devices were first generated with one gate contact per finger
   (``botc 0``), which drew gate ends that failed pSD.i, pSD.i1, pSD.j and
   pSD.j1 on 76 fingers. Both gate contacts are kept, the generator's gate
   vias are left out, and via1 is placed on the top contacts only.

Gate via on a thin contact
   The OTA's own via1 on a gate contact failed V1.c and V1.c1, because the
   contact's metal1 is only 0.16 um tall. A 0.21 um metal1 pad is painted
   under each via, as the generator does.

Input-pair dummies that LVS kept
   With their gates on avss and their drains and sources on the tail, the
   input pair's dummies were not dropped by LVS (6 NMOS against 5). Their
   gates were then put on the tail, so each dummy was shorted and dropped,
   but it left the dummies on a signal. In the redraw every terminal of a
   dummy is on avss, and the schematic declares them as MD1 (24u/1u, eight
   fingers). LVS drops the shorted device on both sides.

Spacing check blind between two wide lines
   The project's own wide-metal spacing check first used KLayout's
   shielding, which reported nothing between two lines that were both
   wide. Shielding is off, and two tests fail if it is turned back on. The
   kit's KLayout deck shows the same blindness (two wide Metal1 lines at
   0.2 um gave no M1.e), so the project's own check is the one that covers
   it. No drawn block has such a pair.

Nulling resistors lost in the flat extraction
   ``scripts/extract.tcl`` first read the OTA's GDS as drawn and flattened
   it afterwards. The OTA marks its nulling resistors with an EXTBlock hint
   in the top cell, which never met the poly inside the resistor cells, so
   the .ext held 78 devices without R1 and R2 (the sign-off extraction has
   80). Leaf cells are now flattened as the GDS is read, and the centroid
   check compares its device count with the signed-off netlist's.

Second stage and CMFB halves off centre
   The centroid check (``signoff sim signoff/ota.toml centroid --corner
   tt`` and the same for the CMFB) reads 16.56 um between M6 and M7, which
   stand one on each side of the centre line, and 182.47 um between RA and
   RB, with 74.76 um between pair A and pair B. Every other matched group
   of the three blocks sits on its set's centre to within 1 nm. The redraw
   crosses M6 and M7 over two rows and interleaves RA with RB and pair A
   with pair B about one centroid. ``signoff run`` on each block then gave
   0.000 um in every set (2026-12-25).

Coupling check blind to signoff's net names
   The first coupling script ran a Magic extraction of its own beside
   signoff's, and it pooled the nets that Magic names after a position
   (``a_3100_9830#``). To read the netlist that signoff had already
   extracted, it was pointed at that netlist and read 100% in the OTA and
   failed in rnet with "no net mxp". signoff names the resistor bodies
   after a position in another style (``net_15_5_49_15``), and with wire
   resistance (rnet) it splits every net into pieces named ``NET__...``.
   The script now joins the pieces and pools both styles, and reads 1.6%
   (OTA), 14.3% (CMFB) and 0.0% (rnet), in about 0.02 s of CPU time for
   each block.

Planted faults that no longer applied
   After the redraw of the strap and device tables, the three layout faults
   were rejected by ``patch``, and ``signoff run`` on the CMFB and rnet
   failed in its fault check. They were made again against the new tables.
   In the new rnet table, joining fp3 to RFN4 in place of RFP4 shorts fp3
   to fn4 (LVS catches it), and swapping RIP2 with RIN2 moves each rin
   chain's centroid by three quarters of a column (2.34 um), so 4.68 um lie
   between the two, while DRC, LVS, the coupling row and both gain-error
   rows still pass (a run of the patched copy with ``--only
   drc,lvs,pex,spec``).

Model
-----

The figures of the first five notes below come from ``signoff sim
signoff/sagvane.toml model --corner CORNER`` runs on 2026-12-25, each
fitting the model afresh from the extracted OTA, CMFB and rnet and the
schematic switch, with 60 uA in each output sink. The later figures come
from runs of the same testbench with ``--schematic`` and the 80 uA sinks on
2026-12-25, in which every block is simulated from its schematic (model
against schematic). The extracted core with the 80 uA sinks was not run for
these notes, because the OTA's layout is being redrawn.

Loop gain halved by the node shunt
   The first model scaled its state nodes by 1 pF, so the second pole's
   node had a conductance of 1 pS. Every testbench sets ``rshunt=1e12``,
   which adds another 1 pS to every node, so that node's gain fell to one
   half. The model then crossed at 2.5 MHz instead of 5 MHz and slewed at
   half its rate (150% settling error at tt). The state nodes were then
   given a conductance of 1 mS, a million times the shunt.

Phase margin of 80 degrees against 65 on the transistors
   With the driver as a single chain of two poles and a zero, and a lumped
   rnet, the model crossed at 4.9 MHz with 80 degrees of margin, while the
   stability testbench gives 63 to 65 degrees. The missing lag comes from
   the capacitance spread along rin and rf, which delays the fed-back signal
   by about 10 degrees at the crossing. The fit now measures that phase on
   the extracted rnet and lumps it into a capacitance at the summing node,
   about 200 fF. The model then gives 63.8 to 65.7 degrees at tt, within one
   degree of the transistors.

Output-stage distortion 7 dB high at 100 kHz
   In the same chain the output stage's compression sat outside every loop
   but the main one, so the model gave -81 dB of THD at 100 kHz and vicm
   2.15 V against -88 dB on the transistors. In the circuit the Miller
   capacitor closes a local loop around the output stage, which suppresses
   its distortion further. The driver is now two stages with a Miller
   capacitor and nulling resistor, and its output-stage gain is taken from
   the ratio of the DC output impedance to the impedance between the two
   poles. The model gives -88.9 dB at tt.

Switch curvature lost in a cubic fit
   A cubic in the pin voltage fitted the switch path within 4 Ohm over 0.9
   to 2.4 V but gave the wrong sign of curvature near 2.15 V, where the
   NMOS turns off and the curve bends. That bend sets the HD3 of the
   transistors at vicm 2.15 V. The fit was then made of sixth order,
   within 0.5 Ohm.

Settling time at vicm 2.15 V
   The row ``model_settle`` holds the model's 0.1% settling time within 10%
   of the extracted channel's, at vicm 1.15 and 2.15 V. Three attempts were
   recorded while each output stage sank 60 uA.

   #. A chain of two poles and a zero with a tanh limit whose slew rate came
      from a full open-loop step: 14.2% at tt, vicm 1.15 V, with the
      phase margin 15 degrees high.
   #. The two-stage Miller driver with the rnet lag: 4.1% and 10.8% at tt,
      3.8% and 3.2% at ss_cold, 6.0% and 15.0% at ff_hot (vicm 1.15 and
      2.15 V).
   #. The tanh limit given a cubic knee term, with the slew rate and knee
      fitted to the output's rate after twelve open-loop input steps from
      5 mV to 0.7 V (fit within 0.2%): 3.8% and 9.0% at tt, 3.0% and 4.3%
      at ss_cold, 5.1% and 13.4% at ff_hot.

   These attempts looked for the difference in how the first stage leaves
   slewing, which was not the cause. The cause is the class-A output stage.
   On the falling side the first stage's output rises, the output PMOS
   nearly cuts off, and the fixed sink, together with the common-mode
   current that rf brings into the output, goes on pulling the output down
   while the Miller capacitor brings the gate back. At vicm 2.15 V rf brings
   about 4.6 uA into each output at rest and 11.4 uA at the low end of the
   swing, so almost all of the overshoot is on the falling output and it is
   largest there. The model drove both outputs from one differential stage
   and had no such limit. Raising the sinks to 80 uA did not make that model
   agree: at ff_hot on the schematic it settled in 183 ns against 209 ns at
   vicm 1.15 V (12.2%).

   The model now gives each side its own first-stage node, Miller branch
   and output stage. The output PMOS is a square law that stops at zero
   current, against a fixed sink, and its outputs are real nodes that carry
   rf, the load and the common-mode sense. The sink is the tail current
   times the ratio of replicas of the sink (M8) and the tail (M3), copied
   from the OTA's netlist and biased by the bias block at the corner. The
   PMOS rests at the sink less rf's current, and its square law follows
   from that current and the fitted transconductance. On the schematic with
   the 80 uA sinks the model settles within 2% of the channel at every
   corner.

   .. list-table:: 0.1% settling, channel and model (``signoff sim signoff/sagvane.toml model --corner CORNER --schematic``)
      :header-rows: 1

      * - Corner
        - vicm 1.15 V
        - vicm 2.15 V
      * - tt
        - 190.1 and 188.2 ns (1.0%)
        - 210.0 and 213.5 ns (1.7%)
      * - ss_cold
        - 217.1 and 212.9 ns (1.9%)
        - 201.8 and 198.8 ns (1.5%)
      * - ff_hot
        - 208.7 and 211.5 ns (1.3%)
        - 219.6 and 221.0 ns (0.6%)

   At ff_hot and vicm 2.15 V the falling output overshoots by 8.8 mV on the
   channel and 6.6 mV on the model, against 1.5 and 1.9 mV on the rising
   one.

   With the redrawn OTA, CMFB and rnet extracted (``signoff sim
   signoff/sagvane.toml model --corner CORNER``, 2026-12-25) the row reads
   1.7% at tt, 5.1% at ss_cold and 1.1% at ff_hot, and the channel alone
   (``settle`` testbench, same date) settles in 219.8 and 221.7 ns at tt,
   216.0 and 225.0 ns at ss_cold and 221.8 and 222.1 ns at ff_hot (vicm
   1.15 and 2.15 V). The row is met, so it has left ``signoff/pending``.

Switch fit off at 2.15 V
   The sixth-order fit over 0.9 to 2.4 V left up to 2.5 Ohm of residual
   near 2.15 V at ss_cold, and its local cubic term there had the wrong
   sign at ff_hot (design review, finding U2). With the 80 uA sinks the model's THD at
   100 kHz and vicm 2.15 V read -102.7 dB at ff_hot against -112.8 dB on
   the channel, a 10.1 dB gap. The switch path is now swept in 5 mV steps
   and fitted about each vicm over vicm +/- 0.3 V, and the model holds the
   fit's end values beyond that span. The row ``model_switch_residual``
   holds the residual to 0.1 Ohm, which bent over the 0.25 V swing moves
   HD3 by at most 0.1 Ohm/(4 x 40 kOhm) (-124 dB), 50 dB under the
   switch's share of the THD budget. The THD gap is now 0.12 dB at tt,
   0.12 dB at ss_cold and 1.7 dB at ff_hot, where the output stage adds
   about as much HD3 as the switch.

Seventh-order local fit short at a bend
   At ss_cold the path's resistance bends sharply near 1.27 V and 2.0 V. A
   seventh-order fit over vicm +/- 0.3 V left 0.20 Ohm at vicm 1.15 V, twice
   the row's limit. The fit is of tenth order, within 0.056 Ohm at every
   corner. Beside such a bend the fit's second- and third-order terms at
   vicm still differ from those of a quintic through the data over +/- 0.1 V
   (98 against 105 Ohm/V2 and -345 against -133 Ohm/V3 at ss_cold, vicm
   2.15 V), while the THD agrees within 0.12 dB, because HD3 follows the
   path over the whole swing and not its derivatives at vicm.

Model slewing 4% slow
   The first model with separate sides took its Miller capacitance as the
   tail replica's current over the measured open-loop slew rate. The
   measured rate already carries the current that the first stage loses to
   its own node and the drift of the PMOS gates as the output current
   changes, and the model added both again. It slewed about 4% slower than
   the channel and settled 3.6% late at tt and 3.8% at ff_hot (vicm 2.15
   V). The fit now steps the model itself open loop, as the driver
   testbench steps the OTA, and scales the Miller capacitance until the
   model's rate after the two largest steps matches. The capacitance lands
   within 1.1% of the drawn capacitor's replica, and every step's rate
   within 1.4%.

Model rows judged against fixed numbers
   ``model_phase_margin`` asked only for 55 degrees and ``model_gain_error``
   compared with -2, so a model far from the transistors could pass both
   (design review, finding U3). The model testbench now runs the stability
   testbench's probe by Tian's method and the gain testbench's two-level DC
   sweep on the channel and on the model, at the same corner and vicm, and
   rows hold the differences to 3 degrees and 0.1%. On the schematic they
   are 0.13 to 0.22 degrees and 0.002% or less. Both sides of the crosstalk
   comparison carry the one estimated 7.2 fF across each open switch, so
   its figures are printed as estimates until the mux is drawn.

Output load typed in
   The output stage's capacitance was typed in as 3.2 times the Miller
   capacitor for a 4 pF load, and the outputs were ideal sources, so the
   model settled in 240.193 ns with 8 pF as with 4 pF (design review,
   finding U4). The output node's capacitance is now fitted with the
   transconductances (0.44 to 0.46 pF with its wiring), and the load enters
   through the output stage's own impedance. With a second 4 pF on each
   output at tt (``signoff sim signoff/sagvane.toml model_load --corner tt
   --schematic``) the channel settles in 310.0 and 323.9 ns and the model
   in 306.6 and 318.3 ns (1.1% and 1.8%, vicm 1.15 and 2.15 V), and the
   loop margins of the channel are 61.5 and 60.0 degrees against 61.8 and
   60.2 on the model.

Second-load testbench and CI
   The ``model_load`` testbench has no row. A run of ``signoff run`` on a
   scratch configuration with one bench that a row uses and one that no row
   uses simulated only the first, and its report noted "not run, as no row
   uses them" for the other. CI therefore spends nothing on
   ``model_load``, as on ``sweeps``, ``noise`` and ``overload``, so it stays
   in the configuration without a row and is run by hand with ``make
   load``. Its figures are recorded in the datasheet.

Switch fault with the per-side model
   The planted fault ``tests/faults/tgate_pmos_narrow.patch`` draws both
   PMOS of the transmission gate ten times too narrow. Applied to a copy of
   the project, with ``signoff sim signoff/sagvane.toml model --corner tt
   --schematic`` on 2026-12-25, the switch path at vicm 2.15 V read 812 Ohm
   (634 to 1125 Ohm over the fitted span) against 574 Ohm, and the model's
   gain -1.9747 against the channel's -1.9746. ``model_gain_error`` failed
   with 1.27%, and ``model_switch_residual`` with 0.74 Ohm. Every other row
   held.

Run time of the model testbench
   ``/usr/bin/time`` of ``signoff sim signoff/sagvane.toml model --corner
   CORNER --schematic``, one ngspice thread, gave 39.7 s of user and system
   time at tt, 38.9 s at ss_cold and 35.7 s at ff_hot, and 33.3 s with the
   switch fault at tt. ``model_load`` took 21.8 s at tt and ``sweeps`` 18.0
   to 22.3 s a corner. The core-extracted runs were not timed.

Simulation
----------

Operating points that did not converge
   Some operating points of the channel failed at vicm 1.15 V and in some
   mismatch samples. ngspice reported singular matrices at the inner nodes
   of the rppd series chains before gmin and source stepping gave up.
   ``rshunt=1e12`` in every testbench fixed every case seen. It adds at most
   a few pA at any node, under a thousandth of the leakage limit. The gain
   testbench now sweeps its two input levels in one DC sweep, so that the
   second point starts from the first solution.

Leakage testbench that fell back to a transient operating point
   With ``abstol=1e-15``, the leak testbench's operating point at ff_hot
   failed gmin and source stepping and came from ngspice's transient
   fallback, which signoff reported. The default abstol of 1 pA still
   resolves the nA currents it measures, and with it the operating point
   converges. The figure did not move (1.87 nA).

Channel testbench that hung under d_cosim
   With the select logic in Icarus under d_cosim, an ``op`` ahead of the
   ``tran`` left ngspice waiting in the Icarus shim. The channel testbench
   runs the transient alone, and reaches its states from reset through the
   logic.

Gate-level testbench that read every select as unknown
   The PDK's cell models hold path delays under ``ifnone`` with an edge,
   which Icarus can't parse, so the routed netlist did not compile. With
   the whole specify block removed, every flip-flop read its inputs through
   ``delayed_`` wires that only the block's timing checks drive, so every
   select was unknown and every one of the 80799 checks failed. The logic
   testbench now copies the models with only the ``ifnone`` lines removed
   (each of those delays is zero), and the timing checks then pass the
   inputs straight through. The routed netlist gives 0 failures in 82912
   checks, as the RTL does.

Crossing run without the compiled select logic
   ``make crossings`` built the netlists and layouts but not the select
   logic, so on a fresh build every run of the ``main`` testbench failed
   with no ``build/logic/select.vvp`` for its d_cosim. The target now
   builds the logic first.

CI over its CPU budget
   The clean-clone CI run of commit dd87ea2 took 114.1 CPU minutes (user
   plus sys), against the 100 that a 2-core machine allows, and a
   ``signoff run signoff/sagvane.toml`` of the same tree took 98.8. Its
   largest parts were ``psrr`` (33 runs of 27 operating points and AC
   solutions each), ``channel`` (9 runs of a 17 us walk), ``gain``
   (180 runs), ``thd`` (9 runs of 250 us) and the ``model`` testbench, run
   at three corners and again at three for its planted fault. These were
   shortened, with no row, corner, sample, supply or vicm value taken out:

   * Newton's method from zero fails in the ``psrr`` and ``gain`` decks
     (in ``psrr`` every node reads NaN after the first iterations) and in
     the model's open-loop driver deck, so ngspice falls back to gmin
     stepping for every operating point, 950 to 980 iterations each. In
     ``psrr`` and in the driver deck, ``noopiter gminfactor=2`` (skip the
     first try, halve gmin at each step) took 315 iterations for one
     operating point to the same solution. The whole ``psrr`` deck at tt gave the same seven figures in
     30 s of CPU instead of 45 s, and the driver deck the same data (within
     7e-8 relative) in 18.6 and 21.7 s instead of 23.5 and 25.5 s.
   * The same options failed in ``gain``: on mismatch sample 25 at ss_cold
     and vicm 2.15 V, gmin stepping by halves and source stepping both
     failed, and ngspice took the operating point from its transient
     fallback, which signoff reports as possibly unsettled. With the
     default steps that sample converges by gmin stepping. ``gain`` keeps
     the defaults, at about 1.6 s more CPU a run (3.9 s against 2.3 s on
     sample 17).
   * The channel walk held each channel for 4.2 us, seventeen times the
     settling time. It now holds each for 2.1 us and averages the last
     0.4 us of each window, in an 8.7 us transient instead of 17 us. In the
     run of commit cff499f against that of dd87ea2, the largest route error
     is 0.042% against 0.041% (ff_hot, avdd 3.0 V), and the smallest gap at
     each corner and supply moved by 0.02 to 0.41 ns, the worst 17.7 ns
     against 17.3 ns (ss_cold, avdd 3.6 V).
   * ``thd`` settled for half a period and analysed the last two periods
     of a 250 us run. It now analyses one period of a 150 us run, and the
     model testbench one period of 1.5 instead of two of 2.5. On the same
     records at tt the THD moved by at most 0.02 dB, on the channel at each
     vicm and on the model at 100 kHz.
   * ``lshift`` ran a 6 us transient with a 0.2 ns step for flip times of
     a few ns. A 1 ns step to 4.5 us gave 6.28 ns against 6.36 ns at
     ss_cold and 3.0 V, at a quarter of the CPU time.

   ``signoff run signoff/sagvane.toml`` at commit cff499f took 69.2 CPU
   minutes (721 s on 8 cores), every row met. Making Newton's method
   converge from zero would cut far more, since the operating points
   dominate ``psrr`` and ``gain``. That was tried and not reached: alone,
   the monitor's stack of four 30 um PMOS and the bias cell already fail
   from zero; a node set on ibias, ngspice's node damping, KLU (7% faster
   per ``psrr`` run) and other gmin factors (1.5 to 10, all slower) did
   not get it there.

Eight-channel variant
---------------------

The bootstrapped switch was designed on a hand-written prototype netlist
with one-corner transients at pin levels of 0.9 and 2.4 V, and a throwaway
script that took the largest terminal-pair voltage of every device against
avdd at each instant. The drawn schematic, ``cells/bootswitch.sch``, netlists
to the same circuit device for device, and gave the same figures to every
printed digit on that testbench. Channel figures below come from ``signoff
sim signoff/sagvane8.toml BENCH`` runs on 2026-12-26, on the schematic with
the OTA, CMFB and rnet extracted.

Bootstrapped bottom switch that could not be turned off
   The first cut followed the usual bootstrapped switch, in which the bottom
   plate reaches the pin through an NMOS whose gate is the boosted gate
   itself. At turn-off that NMOS stays on as long as the bottom plate is
   pulled down, because its gate rides the plate up by vboost, so the
   pull-down fought the pin. The pin range of 0.9 to 2.4 V is far enough
   inside the 3 V rail that a plain transmission gate passes the bottom
   plate, so the bottom switch is now an NMOS and PMOS pair driven from the
   select, and the boosted gate drives only the two series devices.

Pump latch balanced in the operating point
   The refresh pump's latch and its cross-coupled switches are both
   symmetric, so the operating point found their metastable middle, drew
   7 uA from vboost and left vboost at 1.6 V, which its 20 us filter could
   not restore within a testbench. The latch is now forced to one state
   while the channel is off (its set input is a NOR with enb), the pump's
   second node is held at the pin by an NMOS on the gate driver node, and a
   PMOS from vboost holds the first node high until the gate rises. The
   operating point now has one solution, with vboost at avdd.

Pump charge lost at every swap
   With 0.5 um wide, 0.45 um long pump switches the boosted gate lost about
   50 mV at every swap instead of gaining. While a pump node rose, the
   NMOS that pulls its partner to the pin turned on well before the PMOS
   that joins that partner to the top plate turned off, and the top plate
   discharged through both. The switches are now 0.3 um wide and 1 um long,
   which slows the swap to far less than the 1.28 us between swaps, and the
   gate gains a few millivolts a swap until it reaches the pin plus vboost.

Pump nodes overstressed when the bottom plate jumped
   With the pump referred to the bottom plate, the plate's jump from avss
   to the pin at turn-on left the weak pump nodes behind by the pin voltage,
   up to 5.1 V across a pump device. The pump now takes its input from the
   pin node, which does not jump, so its nodes stay within vboost of it.

Pump in the wrong state after the lift
   At a pin of 2.4 V the off state leaves only 0.6 V between the pin and the
   top plate, and the parked pump sometimes settled with its nodes swapped.
   The first swap after turn-on then drove a node to the pin plus twice
   vboost, 6.2 V at tt. The PMOS from vboost that parks the first node high
   fixed the state at every pin level, and the pump now starts only about
   200 ns after the gate rises, once its nodes have followed the lifted
   plate.

Bottom plate pulled below avss at turn-off
   When the gate was discharged while the driver PMOS still joined it to
   the top plate, the top plate and, through the capacitor, the bottom plate
   were dragged down, to -0.3 V, which put 3.9 V across the bottom plate's
   switches at ff_hot. The driver PMOS is now opened (its gate pulled to
   avdd) at the second step, and the gate's cascode discharge and the shunt
   start one delay stage later. A slower first step (a 0.6 um pull-down)
   lets the gate follow the top plate, and a 32 um NMOS holds the bottom
   plate at avss while the kick draws charge from the capacitor.

Stopped refresh that opened no channel
   The select level shifter's hold only pulled the latch's x node low. With
   the select high, the input NMOS held the other node low, so en stayed
   high at tt and ff_hot, and a stopped refresh left the selected switch on
   with its gate drooping (ss_cold passed only because its weak input lost
   the fight). The en buffer's pull-up now passes through a PMOS gated by
   hold, and an NMOS on hold pulls en low, so hold opens the channel
   whatever the select does. The four-channel channel uses the same cell.

Time reversal in the Icarus shim
   With the refresh phases taken from the select logic under d_cosim, each
   refresh swap made ngspice reject a time step after the shim had moved
   on, and the run ended with an error. The walk takes its refresh phases
   from pulse sources with the logic's timing. The logic's own refresh
   rules are checked by its testbench with both channel counts.

Core clock and the time step
   The 50 MHz clock fed to the logic through an analog source and a bridge
   puts two breakpoints in every 20 ns. A digital oscillator straight into
   d_cosim left the analog time step free between the selects' edges and
   took about 6 CPU minutes a walk, but the Icarus shim then stopped with a
   time reversal whenever ngspice rejected a step after it had moved on
   (see below). The walk keeps the analog clock. At a reltol of 3e-4 the
   three corners took 27.3 CPU minutes against 31.8 at 1e-4, with the same
   route errors to within 1e-5 percent and the same stress to 0.2 mV.

CPU time of the eight-channel configuration
   The eight-channel channel has about 1,270 MOS devices, over four times
   the four-channel channel's, and every row with a channel on is a
   transient. At tt a time point takes about 33 ms, the operating point
   and netlist expansion about 10 s, a settling run about 1 CPU minute, a
   loop-gain run 2 minutes and the channel walk about 6. The gain row's
   180 runs, the supply rejection's 30 and the THD's 9 (each 120 us long)
   would take several CPU hours, far over CI's budget, so they run outside
   CI from ``extended/sagvane8.toml`` and stand open in ``signoff/pending``.
   A clean-clone CI run with the loop margins and start-up still in the
   configuration took 143.7 CPU minutes against the budget of 130 (real
   27 min 48 s on eight cores, while other simulations shared the machine),
   so those two benches moved out as well.

Time reversal at ss_cold
   With the digital clock and a reltol of 3e-4, which cut the walk's time
   points by a third at tt, the Icarus shim stopped with a time reversal at
   ss_cold and ff_hot in that CI run. The clock is back on an analog source,
   so that every edge is a time point, and the walk then ran at every
   corner at both tolerances.

Gate stack nodes pushed past the rails
   In the first channel walk at tt the worst device, 0.41 V above avdd, was
   the lower NMOS of a two-input NAND in the pump's control. When its gate
   fell with the upper device off, the floating node between them was
   coupled to -0.42 V. Every gate stack node now carries 10 fF of cap_cmim,
   which brought the walk's worst figure to 0.24 V. What is left is the
   pump's switches and the mux-side series device for a few nanoseconds at
   turn-off, and the row stands open (see ``signoff/pending``).

Time step too small at ff_hot
   The ff_hot channel walk stopped at the first channel change, at the end
   of the 1 ns edge of the bridge that drives the select pin, with the time
   step too small in a level shifter's latch. Each variant of the time
   step and of the integration tolerance stopped at the same instant; edges
   of 3 ns let it run. The bridge's edges are now 3 ns. The bootswitch's
   droop testbench stopped the same way at two of the crossings (ff_cold
   and fs_hot), and those runs stand as failures in ``doc/crossings.rst``.
