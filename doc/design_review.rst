Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below came with a failing case worked
by hand. The table gives the project's answer to each and the testbench or
run that covers it. Rows R1 to R10 come from the first review, rows S1 to S4
from a second reading of the plan and the specification, and rows T1 to T9
from the review of the first landed channel, which read its netlists and
waveforms and simulated the crossing corners on a copy. Rows U1 to U10 come
from the review of the drawn core, the model and the select logic, which
reran CI, rebuilt and signed off the three layouts, read their extracted
netlists, reran the model at ff_hot and mutated the select logic. Rows V1
to V10 come from the two reviews of the eight-channel plan, which worked
their cases by hand from the plan and the kit's model files.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A plain diode at cmc carries the output-side current of both CMFB
       pairs, so the loads see 0.4 of the CMFB transconductance and the
       common-mode loop crosses near 2 MHz against 5 MHz. The pairs also
       steer 93% of their tails at 0.5 V.
     - serious
     - A fixed PMOS source from pb beside the cmc diode takes the excess, so
       the diode carries exactly the load current. Device tails of 23 uA
       kept each pair under half its tail at 0.5 V at the CI corners (30 uA
       since T4).
     - ``stability`` prints f_dm, f_cm and their ratio at every corner and
       vicm (row ``cm_dm_ratio``, 0.8 to 1.25). ``cmfb`` prints each pair's
       steered share over plus and minus 0.5 V (rows ``cmfb_steer_max`` and
       ``cmfb_steer_min``).
   * - R2
     - A registered select has no value in an operating point, so every
       switch is open in a DC or AC testbench and the gain reads near -100%.
     - serious
     - DC and AC testbenches drive sel0 to sel3 from static dvdd-level
       sources through 1 kOhm. The ``channel`` transient walks the channels
       through the select logic, run in Icarus under ngspice's d_cosim.
     - ``gain`` and ``leak`` print the selected channel's en and enb.
       ``channel`` (rows ``main_tt``, ``main`` and ``break_before_make``).
   * - R3
     - With avdd up and dvdd absent, both NMOS of every cross-coupled level
       shifter are off and each latch rests where it happens to start, so
       two channels with pins at 0.9 V and 2.4 V short through about
       1.7 kOhm.
     - serious
     - The monitor holds every level shifter off while dvdd is below about
       0.9 V. The select logic resets from the core's power-on reset (not
       built yet).
     - ``sequence``: four power-up orders, latches started on by ``.ic``,
       dvdd ramps of 1 us and 200 us, pins at 0.9 V and 2.4 V (rows
       ``channels_on`` and ``selected_after_powerup``).
   * - R4
     - At ss, -40 C, avdd 3.6 V and dvdd 1.08 V the cross-coupled PMOS is a
       third to a half stronger than at avdd 3.0 V, so a shifter sized at
       ss_cold may never flip.
     - serious
     - The pull-down pair is sized at 1.5 times the width at which the
       latch stops flipping at that pairing.
     - ``lshift`` at ss_cold with avdd 3.0 V and 3.6 V (row
       ``lshift_flip``).
   * - R5
     - With every channel off, mxp and mxn float, the feedback factor rises
       towards 1 and the margin falls to about 20 degrees.
     - minor
     - The idle block closes a fifth gate while every select is low. It
       ties mxp and mxn to vocm (see S3).
     - ``stability`` in idle mode (rows ``idle_dm_phase_margin`` and
       ``idle_cm_phase_margin``, at the specification's 55 and 50 degrees,
       see S4).
   * - R6
     - The supply-rejection shares added as voltages to 51.7 dB, and the
       dvdd path was added to the avdd terms.
     - minor
     - One column per supply in the budget.
     - ``psrr`` prints the avdd and dvdd rejections apart.
   * - R7
     - A 5 MHz loop gives about 54 dB of loop gain at 10 kHz and 44 dB at
       30 kHz, not 60 dB. The gate's worst THD sits near vicm 1.9 V.
     - minor
     - The OTA share is stated as an open-loop HD3 under 44 dB of loop gain.
       The THD row runs at three vicm values.
     - ``thd`` at vicm 1.15, 1.65 and 2.15 V at every corner.
       ``stability`` prints the loop gain at 10 kHz and 30 kHz.
   * - R8
     - With the loads held at 10 uA, each Miller capacitor gets 10 uA, so
       each output slews at about 6 V/us at ss_cold. The loop is slowest at
       ff_hot.
     - minor
     - The settling budget carries 170 ns of slew and 255 ns of linear
       settling.
     - ``settle`` prints each output's slew rate at every corner.
   * - R9
     - The resistors alone give about 250 uV rms of output noise.
     - minor
     - The plan states the estimate. There is no noise row.
     - ``noise`` integrates the differential output noise from 10 Hz to
       1 GHz with ``.noise`` at every corner and prints it as an estimate
       (357 uV rms at tt with the core extracted). No row limits it.
   * - R10
     - One 2 um by 20 um rppd has 0.28% sigma, not 0.05%.
     - minor
     - rin and rf are at least 2 um wide, built from 9.8 kOhm and 10 kOhm
       units.
     - ``gain`` with 30 mismatch samples at every corner and both vicm
       (row ``gain_error``).
   * - S1
     - The tgate NMOS gates sit at avdd, so an avdd tone moves the
       on-resistance. At full-scale input each rin carries 6.25 uA, which
       turns that into a differential output of about 44 dB rejection at
       ss_cold. A zero-input AC testbench cannot see it.
     - serious
     - Each level shifter drives en from avdd through an rppd and cap_cmim
       filter with a pole near 20 kHz, and the gates were widened. The
       tgate block simulation gave 42 to 45 Ohm/V at ss_cold against 159
       Ohm/V before.
     - ``psrr`` at zero and full-scale input of both signs, at vicm 1.15,
       1.65 and 2.15 V, in every mismatch sample at tt (row
       ``supply_rejection``) and with nominal devices at every corner (row
       ``supply_rejection_corners``).
   * - S2
     - The model has only mux nonlinearity and a slew limit, so its THD
       sweep reports about the mux's -73 dB where the output stage gives
       about -60 dB at 100 kHz, and its crosstalk sweep shows no coupling.
     - serious
     - The model's driver is two stages with a Miller capacitor, and its
       output stage's conductance rises with the swing, with the gain and
       third-order term fitted to the OTA's DC transfer. Each open switch
       couples its pin to the mux line through the capacitance that a block
       simulation of the switch with the channel's wiring gives.
     - The ``model`` testbench fits the model at each corner and compares it
       with the extracted channel at 100 kHz, full scale, vicm 2.15 V (row
       ``model_thd_agreement``) and at 1 MHz from an off channel (row
       ``model_crosstalk_agreement``), each within 3 dB at tt.
   * - S3
     - With no channel on, the idle shunt joins mxp and mxn but nothing sets
       their common mode. With the bias current late, the outputs can rest
       at 0 V with the first stage at avdd.
     - serious
     - The idle gate ties mxp and mxn each to vocm, which sets vx near
       vocm.
     - ``startup_idle``: every channel off, outputs at 0 V and first-stage
       outputs at avdd, bias current arriving at 5 us (row
       ``idle_startup``).
   * - S4
     - The idle-mode margin was held to 45 degrees, while the specification
       asks 55 and 50 degrees with no exception, and no row limited the
       idle common-mode margin.
     - serious
     - The idle rows hold the specification's margins.
     - ``stability`` in idle mode (rows ``idle_dm_phase_margin`` at 55 and
       ``idle_cm_phase_margin`` at 50 degrees).
   * - T1
     - The irregular leaf schematics were typed out by a script as a grid of
       devices joined by labels, so the circuit could not be read from them
       and an edit in xschem was lost at the next run of the script.
     - serious
     - esd, monitor, lshift, tgate, idle, bias, ota and cmfb are drawn
       schematics placed by topology, each the source of its netlist, with
       the reason for each size beside its device. Only the regular rnet
       array is still typed out, by ``cells/rnet.tcl`` beside it.
     - The sorted netlists of the drawn cells were compared once with those
       of the typed-out cells: the same devices on the same nets (cmfb with
       its new sizes, see T3). ``make check`` compares ``rnet.sch`` with its
       generator.
   * - T2
     - The isolation figure was numerical noise (-172 dB), because the
       kit's off MOS has no drain-to-source capacitance and every wire load
       went to avss.
     - serious
     - Each side of every switch carries 7.2 fF across it in the channel's
       wire loads, derived from the kit's metal1 sidewall coupling along the
       switch's drain and source strips, until the mux is drawn. The
       testbench's comment on differential drive was corrected.
     - ``isolation`` (stretch row), marked as an estimate: -84.1 dB at
       ss_cold in the CI run.
   * - T3
     - At ss_cold with an output at 1.16 V, each CMFB tail had 48 mV of
       vds above vdsat.
     - serious
     - The pair devices are six times wider (84u/2u), so their gate-source
       voltage is lower, and the tails carry 30 uA. No NMOS source was
       shortened, to keep the mirror error.
     - ``headroom`` prints vds minus vdsat of every device of ota, cmfb and
       bias at full scale of both signs and both ends of vicm (row
       ``headroom``, at least 100 mV at every corner, and in the crossing
       run). Worst 124 mV at ss_cold, on the CMFB tails.
   * - T4
     - A CMFB pair steered 52.8% of its tail at 0.5 V at ff, -40 C, 3.6 V
       with bcs passives, and 51.9% at ss, -40 C, 3.0 V with bcs passives.
     - serious
     - With G_cmfb held by the f_cm/f_dm row, the steered share falls only
       with more tail current, so the tails went from 23 uA to 30 uA with
       35 kOhm of degeneration, and the fixed source MF to 50 uA.
     - ``signoff/cmfb.toml`` holds ``cmfb_steer_max`` and ``cmfb_steer_min``
       on the extracted CMFB at tt, ss_cold, ff_hot and both failing
       crossings. Worst 40.0% at ff, -40 C, 3.6 V with bcs passives.
   * - T5
     - A 100 kHz tone between the IP's avss and the bench ground gave
       56.2 dB in the worst mismatch sample at tt, and the testbench rang
       only avdd and dvdd.
     - serious
     - ``psrr`` rings avss as well, with the sources, loads and vocm on the
       bench ground, and its figure is the worst of the three supplies.
     - ``supply_rejection`` (30 samples at tt) and
       ``supply_rejection_corners``. avss is the thinnest supply. With the
       resized CMFB and the core extracted, the worst sample gives 58.1 dB
       in the CI run.
   * - T6
     - The leak testbench never put more than 1 V across an off switch, and
       its operating point at 2.4 and 1.9 V failed at ff_hot and fell back
       to a transient one.
     - minor
     - Seven states, each reached by a transient ramp from an operating
       point at 1.65 V: the selected channel at 1.9/1.4 V and 2.4/1.9 V
       against off pins at 0.9 V, at 0.9/1.4 V and 1.9/1.4 V against off
       pins at 2.4 V, off pins split, and every channel off with all pins at
       0.9 V and at 2.4 V.
     - ``off_leakage``: 1.87 nA at ff_hot, set by the ESD clamps, the same
       in every state.
   * - T7
     - At ff_hot an off pin held at avdd + 0.3 V moved the selected output
       by 1.6% of full scale, and at -0.3 V by 0.44%.
     - minor
     - None in the ESD stage. The off PMOS conducts once its pin passes
       avdd, and the clamp would have to sink about 0.4 mA at 0.1 V forward
       to hold the gate's side below avdd, which a grounded-gate clamp
       cannot do without far more leakage. The datasheet states the
       behaviour.
     - ``overvoltage``, a testbench without a row that CI does not run:
       ``signoff sim signoff/sagvane.toml overvoltage --corner ff_hot`` gave
       1.57% above avdd and 0.43% below avss, with 30 uA into the pin.
   * - T8
     - With sel0 falling and sel1 rising on one edge, the new channel's gate
       passed avdd/2 up to 0.9 ns before the old one's.
     - minor
     - The select logic opens every switch for one 20 ns clock before a new
       one closes. Turn-off takes at most 11.3 ns (the level shifter's flip
       at ss_cold with avdd 3.6 V).
     - ``channel`` walks the channels through the select logic in d_cosim
       and prints the shortest gap between the old channel's gates turning
       off and the new one's turning on (row ``break_before_make``, at least
       10 ns). ``logic`` fails on a change without the open clock.
   * - T9
     - Row R9 said that no ``.noise`` run was made, while the ``noise``
       testbench ran.
     - minor
     - Row R9 names the testbench and its figure.
     - This table.
   * - U1
     - At ff_hot and vicm 2.15 V the extracted channel settled in 277.4 ns
       and the model in 240.2 ns (13.4%). The falling output's PMOS nearly
       cut off at the end of the slew while the fixed 60 uA sink and rf's
       common-mode current (up to 11.4 uA) went on pulling, so the settling
       time hinged on one ring. The model had no such limit.
     - serious
     - Each output sink carries 80 uA (160u/4u, eight tail units), and the
       OTA is redrawn for it. The model gives each side its own first
       stage, Miller branch and square-law output PMOS that stops at zero
       current, with the sink-to-tail ratio read from replicas in the OTA's
       netlist and biased at each corner.
     - ``settle`` and ``model_settle`` at every corner, and the crossing run
       in ``doc/crossings.rst``.
   * - U2
     - A sixth-order switch fit over 0.9 to 2.4 V left up to 2.5 Ohm near
       2.15 V, and the model's THD read 7.1 dB high at ss_cold, 7.5 dB high
       at ff_hot and 0.8 dB low at tt.
     - serious
     - The switch path is fitted about each vicm over plus and minus 0.3 V.
       The datasheet calls the model's distortion neither pessimistic nor
       optimistic unless every corner shows it.
     - ``model_thd_agreement`` at every corner, and ``model_switch_residual``
       for the fit.
   * - U3
     - ``model_phase_margin`` asked only for 55 degrees, ``model_gain_error``
       compared with -2, and both sides of the crosstalk comparison carried
       the one estimated 7.2 fF.
     - moderate
     - The model's loop margin and gain are compared with the channel's,
       taken as the ``stability`` and ``gain`` testbenches take them, at the
       same corner and vicm. The present rows stay. The crosstalk figure is
       printed as an estimate until the mux is drawn.
     - ``model_phase_margin_agreement`` (3 degrees), ``model_gain_agreement``
       (0.1%), ``model_crosstalk_agreement``, and the tgate fault, still
       caught by ``model_gain_error``.
   * - U4
     - The output stage's capacitance was typed in for a 4 pF load and the
       outputs were ideal, so the model settled in 240.193 ns with 8 pF as
       with 4 pF, and its common mode was a separate loop.
     - moderate
     - The output node's capacitance is fitted, the load enters through the
       output stage's own impedance, and the common mode is sensed from the
       real output nodes.
     - The ``model_load`` testbench, run once at tt with 8 pF on each
       output and recorded in the datasheet's model section.
   * - U5
     - Swapping two rin units between the p and n chains of rnet moved each
       chain's centroid by 0.75 of a pitch, and DRC, LVS and every row
       passed with the same figures.
     - moderate
     - ``scripts/centroid.tcl`` computes the area-weighted centroid of each
       matched group from the device positions of the block's flat
       extraction of its GDS, and prints the largest offset between groups
       that must share one.
     - ``ota_centroid``, ``cmfb_centroid`` and ``rnet_centroid`` (at most
       0.1 um, 0.000 um on each redrawn block), ``tests/centroid.test``, and
       the planted fault ``rnet_units_swapped``, which LVS and every other
       row pass and ``rnet_centroid`` catches at 4.68 um.
   * - U6
     - In the extracted netlists vxn coupled to outp with 4.31 fF against
       0.15 fF for vxp to outn in rnet, the OTA's gate straps coupled vxp to
       tail with 2.05 against 0.74 fF, and the CMFB's tail stack coupled sa1
       to nb with 28.8 against 10.5 fF.
     - moderate
     - Every differential track order is mirrored about the block's centre
       line, the OTA's tail strap lies symmetric to both gates, and the
       CMFB's stacks are mirrored.
     - ``ota_coupling``, ``cmfb_coupling`` and ``rnet_coupling``, which hold
       the coupling of each p net and its n partner to every other net
       within 20% of each other (1.6%, 14.3% and 0.0%), and
       ``tests/coupling.test``. The CMFB's middle degeneration straps ra2
       and rb2 still cross the centre line at two heights, which gives its
       14.3% (0.169 against 0.145 fF).
   * - U7
     - The OTA's input-pair dummies had every terminal on tail, and M3, M8,
       M9, M4 and M5 were drawn with 10 um or 2.5 um fingers against the
       bias reference's 5 um (M3 carried 20.23 uA against 19.88 uA).
     - minor
     - The dummies are declared in the schematic (MD1) with every terminal
       on avss, and M3, M8, M9, M4 and M5 are drawn with 5 um fingers. The
       CMFB's fixed source MF keeps ten 4.85 um fingers, which trim the 3%
       that the pb mirror runs high. With ten 5 um fingers the outputs'
       common mode rose by 37 mV at ss_cold (``headroom`` testbench, on the
       schematic).
     - LVS of the OTA, ``headroom``, ``supply_current`` and the OTA's own
       rows.
   * - U8
     - RA and RB stood 182 um apart, and pair A and pair B on opposite
       halves of the CMFB.
     - minor
     - RA is interdigitated with RB, and pair A with pair B, about one
       centroid.
     - ``cmfb_centroid``.
   * - U9
     - The flow's LVS step checked nothing, its DRC used the minimal deck,
       the routed netlist was never simulated, the flow and logic scripts'
       report parsing had no tests, and an unset FLOW_HOME failed.
     - moderate
     - ``scripts/flow.tcl`` runs the PDK's LVS deck on the routed GDS
       against the flow's netlist and counts a mismatch as a violation, and
       the PDK's maximal DRC deck with density rules off. The logic bench
       runs ``select_tb`` on the routed netlist with the PDK's cell models.
       FLOW_HOME defaults to ``/opt/orfs/flow``.
     - ``flow_violations``, ``logic_bench``, and ``tests/flow.test`` with
       canned reports, a garbled one failing.
   * - U10
     - At ss_cold the channel walk's gap was 17.3 ns with avdd 3.6 V
       against 20.9 ns at 3.0 V, and the row ran at 3.0 V only.
     - minor
     - The row runs at avdd 3.0 and 3.6 V, and the datasheet gives the
       worst of both.
     - ``break_before_make``.
   * - V1
     - With the four-channel idle block (a NOR of en0 to en3), sel5 high
       leaves the idle shunt closed, about 200 ohm to vocm against a 700 ohm
       channel path, so the gain falls near -0.44.
     - critical
     - ``idle8`` closes the idle shunt only while all eight enables are low.
     - ``idle_gate_open`` in the channel walk, and ``idle8_any_high`` on the
       cell.
   * - V2
     - Refresh phases through the select shifter's filtered en buffer reach
       only 1.3 to 2.7 V at 781 kHz into 0.4 pF at avdd 3.0 V.
     - high
     - ``rshift`` runs its output buffers from avdd directly.
     - ``refresh_high`` and ``refresh_low`` at every corner, ss_cold with
       dvdd 1.08 V included, with the full 0.4 pF load.
   * - V3
     - Recharging the bootstrap capacitor from avdd lets a 100 kHz avdd tone
       move the gate drive, about 48 dB of rejection.
     - high
     - The capacitors charge from vboost, avdd through a 225 kohm rppd into
       96 pF of cap_cmim, and the pump's latch runs from vboost.
     - ``vboost_pole`` on the filter. ``supply_rejection`` at full-scale
       input runs outside CI (``extended/sagvane8.toml``) and stands open.
   * - V4
     - The boosted gate has no DC path, so every operating point leaves the
       switch open, and naive transient replacements cost CPU hours.
     - high
     - Every row with a channel on is a transient from an operating point
       with every channel off. Loop margins come from a transient with
       multi-tone voltage and current injections, by Tian's method. The
       rows too long for CI (gain, supply rejection, THD, the loop margins,
       start-up and isolation) run from ``extended/sagvane8.toml``.
     - The configuration's CPU time in the CI log; the design notes give
       the cost of each testbench.
   * - V5
     - Turning a channel off at a 2.4 V pin puts about 5.2 V across the
       cascode while the boosted node discharges.
     - medium
     - Two-step discharge: the bottom plate goes to avss first, taking the
       gate to vboost, then the driver PMOS opens and the gate discharges
       through a cascode on avdd.
     - ``device_stress`` over the channel walk at every corner, pins from
       0.9 to 2.4 V. Not met yet: logic gates' stack nodes overshoot the
       rails at edges (see ``signoff/pending``).
   * - V6
     - With dvdd present and the refresh clock stopped, nothing opens the
       selected switch while its gate droops.
     - medium
     - ``refstop`` raises every select shifter's hold when either phase has
       not been high for about 20 us, and hold now cuts the en buffer's
       pull-up, so the channel opens with its select high.
     - ``stopped_refresh`` at every corner, the clock stopped in each of
       three states.
   * - V7
     - A current injected into an off pin leaves partly as substrate
       minority carriers that the models return to ideal rails.
     - critical
     - Not built yet. The plan's guard rings belong to the drawn switch.
     - Open: the injection testbench is in ``signoff/pending``.
   * - V8
     - With the shunt on avss, -2.5 mA into an off pin puts about 10 uA on
       the mux line through the second series device.
     - high
     - The shunt ties the middle node to vocm.
     - Open: the injection testbench is in ``signoff/pending``.
   * - V9
     - During injection the clamps and the first device see about 4.2 V at
       ff_hot for as long as the short lasts.
     - medium
     - Its own figure against the hv oxide rating, apart from the stress
       row.
     - Open: the injection testbench is in ``signoff/pending``.
   * - V10
     - Closing the shunt on en's edge while the gate is still boosted pulls
       the middle node down and stresses both series devices.
     - medium
     - The shunt closes together with the gate's second discharge step,
       after the first step has taken the gate to vboost, and opens two
       delay stages before the kick.
     - ``device_stress`` over both edges of every channel in the walk.
