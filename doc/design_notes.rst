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

The model figures below come from ``signoff sim signoff/sagvane.toml model
--corner CORNER`` runs on 2026-12-25, each fitting the model afresh from the
extracted OTA, CMFB and rnet and the schematic switch.

Loop gain halved by the node shunt
   The first model scaled its state nodes by 1 pF, so the second pole's
   node had a conductance of 1 pS. Every testbench sets ``rshunt=1e12``,
   which adds another 1 pS to every node, so that node's gain fell to one
   half. The model then crossed at 2.5 MHz instead of 5 MHz and slewed at
   half its rate (150% settling error at tt). The state nodes now have a
   conductance of 1 mS, a million times the shunt.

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
   transistors at vicm 2.15 V. The fit is now of sixth order, within 0.5
   Ohm.

Settling time at vicm 2.15 V
   The row ``model_settle`` holds the model's 0.1% settling time within 10%
   of the extracted channel's, at vicm 1.15 and 2.15 V. Three attempts are
   recorded.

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

   A 0.2 V output step at vicm 2.15 V gives the same waveform on the model
   and on the transistors, so the small-signal loop is right. With the full
   2 V step at vicm 2.15 V the transistors overshoot by about 4% as the slew
   ends, against 1.5% in the model, and their first ring peaks 2.3 mV past
   the final value at tt, just outside the 2 mV band. That adds about 35 ns
   to their 0.1% settling time (261 ns against 226 ns at vicm 1.15 V, 277 ns
   against 225 ns at ff_hot). At vicm 1.15 V, and at ss_cold, the ring stays
   inside the band and the model agrees within 6%. The model has no element
   for the larger overshoot at the high input common mode, so the row stays
   open at ff_hot with 13.4%.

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
