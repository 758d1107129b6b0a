Sagvane datasheet
=================

Sagvane takes four differential inputs through secondary ESD stages and a
4:1 transmission-gate mux into an inverting fully differential amplifier with
a gain of -2. The amplifier drives a SAR ADC's 4 pF per side and settles a
2 V differential step to 0.1% well within 1 us. You select a channel with
the select logic, which turns an enable and a channel number on the core's
clock into one-hot select pins, and opens every switch for one clock before
a new one closes. With every select low, the idle gate ties the amplifier's
input resistors to vocm, so the outputs rest at vocm with the loop at its
normal margin. An eight-channel product, ``sagvane8``, puts the same
amplifier behind bootstrapped switches; its section is Sagvane8, below.

The OTA, its CMFB and the gain resistors (rnet) are drawn in Magic. Every
figure in this datasheet carries one of these marks:

.. list-table::
   :header-rows: 1

   * - Mark
     - Meaning
   * - core extracted
     - The channel on transistors, with the OTA, CMFB and rnet from their
       extracted netlists and the mux, ESD stages, level shifters, idle gate
       and bias from their schematics with estimated wire loads. signoff
       prints such a figure as "met on the schematic", because part of the
       channel is still schematic.
   * - extracted
     - A drawn block alone, from its extracted netlist.
   * - schematic
     - Every block from its schematic.
   * - model
     - The Verilog-A model of the channel, fitted at the same corner from
       block simulations of the extracted OTA, CMFB and rnet and the
       schematic switch.
   * - logic
     - The select logic's SystemVerilog in Icarus, or its routed layout from
       the PDK's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - in0p, in0n to in3p, in3n
     - input
     - 0.9 to 2.4 V (vicm 1.15 to 2.15 V plus or minus 0.25 V at full scale)
   * - outp, outn
     - output
     - 1.15 to 2.15 V into 4 pF each, 2 V differential full scale
   * - vocm
     - input
     - 1.65 V common-mode reference
   * - ibias
     - input
     - 10 uA into the pin
   * - sel0 to sel3
     - input
     - 0 or dvdd, one-hot, active high, from the select logic
   * - avdd, dvdd, avss
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V

The select logic (module ``sagvane_select``) is placed in the digital core.
Its ports are clk (50 MHz), rst_n (asynchronous, active low, from the core's
power-on reset), enable and channel[1:0] in, and sel[3:0] out, with the
refresh phases refa and refb unused in this product (parameter
``CHANNELS = 4``). It is
described in ``doc/select.rst``, and its flow in ``doc/select_flow.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Input common mode vicm
     - 1.15 to 2.15 V
   * - vocm
     - 1.65 V
   * - Source
     - 50 Ohm per side
   * - Load
     - 4 pF per side

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives at
wcs, dvdd 1.08 V) and ff_hot (ff, 3.6 V, 125 C, passives at bcs, dvdd
1.32 V).

Every row
---------

Each row below is held by ``signoff run`` in CI. The channel's figures are
from ``signoff run signoff/sagvane.toml`` at commit cff499f on 2026-12-25
(12 min 1 s on 8 cores, 69 min of CPU time, SIGNOFF PASS). The gain
testbench went back to ngspice's default operating-point steps after that
run (commit e42f9b8), and ``signoff sim signoff/sagvane.toml gain --corner
tt,ss_cold,ff_hot`` then gave the same ``gain_error`` figures. The OTA,
CMFB, rnet and headroom figures are from ``signoff run`` of their own
configurations on 2026-12-25, on the tree of commit dd87ea2; their blocks
and testbenches have not changed since. The select logic's slack figures
are from the CI run of commit 4e5b16f on 2026-12-26, after the logic gained
its channel count and refresh phases. That CI run also reran the channel
after the select level shifter's hold change, and ended in SIGNOFF PASS;
its figures were not copied here. The worst figure over the row's
corners, vicm values and supplies is given.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 18

   * - Row
     - Limit
     - Worst
     - Where
     - Mark
   * - Route error of the selected channel, tt (``main_tt``)
     - at most 1%
     - 0.00036%
     - tt
     - core extracted
   * - Route error of the selected channel (``main``)
     - at most 1%
     - 0.015%
     - ff_hot
     - core extracted
   * - 0.1% settling of a 2 V differential step (``settle``)
     - at most 1000 ns
     - 225 ns
     - ss_cold, vicm 2.15 V
     - core extracted
   * - Gain error, mean and 3 sigma of 30 samples (``gain_error``)
     - within 1%
     - -0.25 to 0.28%
     - ff_hot and ss_cold
     - core extracted
   * - THD, 2 Vpp differential at 10 kHz (``thd``)
     - at most -66 dB
     - -88.3 dB
     - tt, vicm 2.15 V
     - core extracted
   * - Rejection of a 100 kHz tone on avdd, dvdd or avss, 30 samples (``supply_rejection``)
     - at least 50 dB
     - 58.2 dB
     - tt
     - core extracted
   * - Same, nominal devices, zero and full-scale input of both signs (``supply_rejection_corners``)
     - at least 50 dB
     - 59.1 dB
     - ss_cold
     - core extracted
   * - Leakage into an off-channel pin (``off_leakage``)
     - at most 5 nA
     - 1.87 nA
     - ff_hot
     - core extracted
   * - Differential phase margin (``dm_phase_margin``)
     - at least 55 deg
     - 65.8 deg
     - ff_hot, vicm 2.15 V
     - core extracted
   * - Common-mode phase margin (``cm_phase_margin``)
     - at least 50 deg
     - 67.3 deg
     - ff_hot, vicm 2.15 V
     - core extracted
   * - Supply current (``supply_current``)
     - at most 0.6 mA
     - 0.324 mA
     - tt
     - core extracted
   * - Off-channel isolation at 1 MHz, stretch, estimate (``isolation``)
     - at most -70 dB
     - -84.1 dB
     - ss_cold
     - core extracted
   * - Start-up after a 5 us supply ramp (``startup``)
     - at most 20 us
     - 13.5 us
     - tt
     - core extracted
   * - Model against the extracted channel, 0.1% settling time (``model_settle``)
     - within 10%
     - 5.07%
     - ss_cold, vicm 1.15 V
     - model and core extracted
   * - Select logic testbench and reset test, RTL and routed netlist (``logic_bench``)
     - 0 failures
     - 0
     - Icarus
     - logic
   * - Routing, DRC and LVS violations of the select logic (``flow_violations``)
     - 0
     - 0
     - routed layout
     - logic
   * - Setup slack of the select logic, 5% derate (``flow_setup_slack``)
     - at least 0 ns
     - 9.179 ns
     - slow corner
     - logic
   * - Hold slack of the select logic, 5% derate (``flow_hold_slack``)
     - at least 0 ns
     - 0.135 ns
     - fast corner
     - logic
   * - f_cm over f_dm (``cm_dm_ratio``)
     - 0.8 to 1.25
     - 0.81 to 1.16
     - ss_cold, ff_hot
     - core extracted
   * - Idle differential phase margin (``idle_dm_phase_margin``)
     - at least 55 deg
     - 66.8 deg
     - ff_hot
     - core extracted
   * - Idle common-mode phase margin (``idle_cm_phase_margin``)
     - at least 50 deg
     - 68.0 deg
     - ff_hot
     - core extracted
   * - Start-up with every channel off, bias current late (``idle_startup``)
     - at most 20 us
     - 6.2 us
     - ss_cold
     - core extracted
   * - Channels on at once in four power-up orders (``channels_on``)
     - at most 1
     - 1
     - every corner
     - core extracted
   * - Requested channel on after every power-up order (``selected_after_powerup``)
     - at least 1
     - 1
     - every corner
     - core extracted
   * - Level shifter flip, dvdd 1.08 V, avdd 3.0 and 3.6 V (``lshift_flip``)
     - at most 200 ns
     - 11.2 ns
     - ss_cold, avdd 3.6 V
     - core extracted
   * - Largest CMFB share steered at 0.5 V, channel (``cmfb_steer_max``)
     - at most 50%
     - 36.9%
     - ff_hot
     - extracted
   * - Smallest CMFB share steered in the closing sense, channel (``cmfb_steer_min``)
     - at least 20%
     - 33.3%
     - ss_cold
     - extracted
   * - Break-before-make gap in the channel walk, avdd 3.0 and 3.6 V (``break_before_make``)
     - at least 10 ns
     - 17.7 ns
     - ss_cold, avdd 3.6 V
     - core extracted, logic in d_cosim
   * - Model THD against the channel, 100 kHz, full scale, vicm 2.15 V (``model_thd_agreement``)
     - within 3 dB
     - 1.39 dB
     - ff_hot
     - model and core extracted
   * - Model crosstalk against the channel, 1 MHz, estimate (``model_crosstalk_agreement``)
     - within 3 dB
     - 0.001 dB
     - tt
     - model and core extracted
   * - Model closed-loop gain against -2 (``model_gain_error``)
     - within 1%
     - 0.076%
     - ss_cold
     - model
   * - Model closed-loop gain against the channel's (``model_gain_agreement``)
     - within 0.1%
     - 0.0015%
     - ss_cold
     - model and core extracted
   * - Model differential phase margin (``model_phase_margin``)
     - at least 55 deg
     - 66.0 deg
     - ff_hot
     - model
   * - Model differential phase margin against the channel's (``model_phase_margin_agreement``)
     - within 3 deg
     - 0.32 deg
     - ss_cold
     - model and core extracted
   * - Largest residual of the model's switch fit (``model_switch_residual``)
     - at most 0.1 Ohm
     - 0.056 Ohm
     - ss_cold, vicm 1.15 V
     - model, switch schematic
   * - OTA open-loop DC gain, loaded as in the channel (``ota_gain``)
     - at least 66 dB
     - 73.8 dB
     - ff_hot, input common mode 1.98 V
     - extracted
   * - OTA open-loop unity-gain frequency (``ota_unity``)
     - 12 to 18.75 MHz
     - 12.6 to 15.0 MHz
     - 12.6 MHz at ff_hot
     - extracted
   * - OTA centroid offset of its matched groups (``ota_centroid``)
     - at most 0.1 um
     - 0.000 um
     - drawn layout
     - extracted
   * - OTA p-to-n coupling imbalance (``ota_coupling``)
     - at most 20%
     - 1.6%
     - drawn layout
     - extracted
   * - CMFB largest steered share, with two cold crossings (``cmfb_steer_max``)
     - at most 50%
     - 40.0%
     - ff, -40 C, 3.6 V, bcs passives
     - extracted
   * - CMFB smallest steered share (``cmfb_steer_min``)
     - at least 20%
     - 33.3%
     - ss_cold
     - extracted
   * - CMFB centroid offset of its matched groups (``cmfb_centroid``)
     - at most 0.1 um
     - 0.000 um
     - drawn layout
     - extracted
   * - CMFB p-to-n coupling imbalance (``cmfb_coupling``)
     - at most 20%
     - 14.3%
     - drawn layout
     - extracted
   * - rnet gain error with an ideal amplifier, 3 sigma of 30 samples (``ratio_mismatch``)
     - within 0.2%
     - -0.14 to 0.13%
     - tt
     - extracted
   * - rnet gain error with an ideal amplifier, nominal (``ratio_corners``)
     - within 0.2%
     - -0.013%
     - ff_hot
     - extracted
   * - rnet centroid offset of its matched groups (``rnet_centroid``)
     - at most 0.1 um
     - 0.000 um
     - drawn layout
     - extracted
   * - rnet p-to-n coupling imbalance (``rnet_coupling``)
     - at most 20%
     - 0.0%
     - drawn layout
     - extracted
   * - Least vds above vdsat in the OTA, CMFB and bias (``headroom``)
     - at least 100 mV
     - 124 mV
     - ss_cold
     - schematic

Every row is met. ``signoff/pending`` lists only the eight-channel variant,
which is not built yet. The isolation and crosstalk figures are estimates,
because the mux is not drawn yet and each side of every switch carries an
estimated 7.2 fF across it, the metal1 coupling of its drain and source
strips. The crossing corners that CI does not run are recorded in
``doc/crossings.rst``, every row met there.

Figures by corner
-----------------

These figures are from the same run at commit cff499f. Where a row runs at
two or three vicm values, the worst is given, or the range where the row has
two bounds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Route error of the selected channel, share of 2 V
     - at most 1%
     - 0.00036%
     - 0.014%
     - 0.015%
   * - 0.1% settling of a 2 V differential step
     - at most 1000 ns
     - 222 ns
     - 225 ns
     - 222 ns
   * - Gain error, mean plus and minus 3 sigma of 30 mismatch samples
     - within 1%
     - -0.23 to 0.25%
     - -0.20 to 0.28%
     - -0.25 to 0.19%
   * - THD, 2 Vpp differential output at 10 kHz
     - at most -66 dB
     - -88.3 dB
     - -92.6 dB
     - -97.1 dB
   * - Differential phase margin
     - at least 55 deg
     - 66.8 deg
     - 68.3 deg
     - 65.8 deg
   * - Common-mode phase margin
     - at least 50 deg
     - 75.0 deg
     - 80.2 deg
     - 67.3 deg
   * - Start-up from the start of a 5 us supply ramp
     - at most 20 us
     - 13.5 us
     - 9.4 us
     - 10.1 us
   * - Off-channel isolation at 1 MHz, estimate (stretch)
     - at most -70 dB
     - -85.1 dB
     - -84.1 dB
     - -85.7 dB
   * - Break-before-make gap between two channels, worst of avdd 3.0 and 3.6 V
     - at least 10 ns
     - 19.5 ns
     - 17.7 ns
     - 18.8 ns
   * - Model 0.1% settling against the channel's
     - within 10%
     - 1.7%
     - 5.1%
     - 1.1%

The model
---------

``model/sagvane.va`` is a Verilog-A model of the whole channel, compiled by
OpenVAF with ``make model``. It reads as the circuit does:

* Each selected switch path (ESD resistor and transmission gate) is a
  resistance given as a tenth-order polynomial in its pin voltage, fitted
  over vicm plus and minus 0.3 V and held at its end values beyond that
  span. Each open switch couples its pin to the mux line through a
  capacitance.
* rin and rf close the loop around the driver, with one capacitance at the
  summing node that stands for the input capacitance of the OTA and the
  spread capacitance of the resistors.
* The input pair steers its tail current between two first-stage nodes,
  one a side, through a tanh limit with a cubic knee term. Each node has its
  own conductance and capacitance.
* Each side has its own Miller capacitor and nulling resistor, and its own
  output stage: a PMOS whose square law stops at zero current, against a
  fixed sink, with a fitted output conductance (with a cubic term for the
  third-order distortion) and output-node capacitance. The outputs are real
  nodes, so the load, rf and the common-mode sense all act on them.
* The sink is the tail current times the ratio of replicas of the OTA's
  sink and tail, whose sizes the testbench reads from the OTA's netlist and
  biases from the bias block at the corner. Each PMOS rests at the sink less
  the common-mode current that rf carries into its output.
* The output common mode is sensed as the CMFB senses it, and fed back into
  both first-stage nodes.

The class-A output stage sets how a full-scale step settles. On the falling
side the first stage's output rises, the output PMOS nearly cuts off, and
the fixed sink, with the current that rf brings into the output, goes on
pulling the output down while the Miller capacitor brings the gate back.
Most of the overshoot is therefore on the falling output, and it is largest
at vicm 2.15 V, where rf brings the most current into the outputs. The
earlier model, which drove both outputs from one differential stage, had no
such limit, and settled up to 13.4% sooner than the core-extracted channel
with 60 uA sinks at ff_hot (CI run of commit d94d473). The per-side output
stages bring the model within 5.1% of the core-extracted channel at every
corner (table below).

The ``model`` testbench fits every parameter at each corner and at vicm
1.15 and 2.15 V from block simulations of the same netlists that the
channel uses: the switch path's resistance in 5 mV steps, an open switch's
coupling with the channel's wiring across it, rin and rf and the phase of
rnet's feedback at the loop's crossing, the replicas, and the OTA with its
CMFB, bias and rnet open loop (DC transfer, gain and phase, output
impedance, common-mode response and the output's rate after twelve input
steps). The Miller capacitance is then scaled until the model's own
open-loop rate after the two largest steps matches the OTA's. The testbench
then runs the fitted model and the channel on the same stimulus and prints
their differences, which these rows hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Model against
     - Limit
   * - ``model_settle``
     - the channel's 0.1% settling time of a 2 V step, vicm 1.15 and 2.15 V
     - within 10%
   * - ``model_thd_agreement``
     - the channel's THD at 100 kHz, full scale, vicm 2.15 V
     - within 3 dB
   * - ``model_gain_error``
     - a gain of -2
     - within 1%
   * - ``model_gain_agreement``
     - the channel's gain, as the gain testbench takes it
     - within 0.1%
   * - ``model_phase_margin``
     - the specification's differential margin
     - at least 55 deg
   * - ``model_phase_margin_agreement``
     - the channel's margin by Tian's method, same corner and vicm
     - within 3 deg
   * - ``model_switch_residual``
     - the switch sweep, largest residual of the local fit
     - at most 0.1 Ohm
   * - ``model_crosstalk_agreement``
     - the channel's output from a 1 MHz tone on channel 1, tt only
       (estimate)
     - within 3 dB

Every row runs at every corner except the crosstalk row. That row is an
estimate until the mux is drawn, because the channel and the model both
carry the one estimated 7.2 fF across each open switch.

The fitted parameters below are from ``signoff sim signoff/sagvane.toml
model --corner tt --schematic`` on 2026-12-25, with 80 uA in each output
sink, the model fitted from every block's schematic. The comparison that
follows is from the run at commit cff499f above, in which the model is
fitted at each corner from the extracted OTA, CMFB and rnet and the
schematic switch, and compared with the core-extracted channel.

.. list-table:: Fitted parameters at tt, vicm 1.15 V (model, fitted on the schematic)
   :header-rows: 1

   * - Parameter
     - Value
   * - Switch path at vicm, least and most over vicm plus and minus 0.3 V
     - 561 Ohm, 552 to 567 Ohm
   * - Open switch coupling (estimate)
     - 7.2 fF
   * - rin, rf
     - 39.2 kOhm, 79.8 kOhm
   * - Summing node capacitance
     - 189 fF (44 fF of OTA input, 145 fF of resistor spread)
   * - Tail current, first-stage transconductance, knee term
     - 19.7 uA, 126 uS, 0.162
   * - First-stage node conductance and capacitance
     - 1.29 uS, 597 fF
   * - Miller capacitance (drawn capacitor's replica), nulling resistor
     - 1.255 pF (1.255 pF), 3.98 kOhm
   * - Sink, sink-to-tail ratio, PMOS current at rest
     - 81.5 uA, 4.13, 85.7 uA
   * - Output-stage transconductance, conductance, node capacitance
     - 805 uS, 2.16 uS, 448 fF
   * - Driver DC gain, third-order term of its transfer
     - 77.4 dB, 0.0064 per V2
   * - Common-mode transconductance (closed common-mode corner)
     - 45.9 uS (6.8 MHz)

.. list-table:: Model against the core-extracted channel (run at commit cff499f)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 0.1% settling, channel and model, vicm 1.15 V
     - 219.8 and 223.6 ns
     - 216.0 and 226.9 ns
     - 221.8 and 224.1 ns
   * - 0.1% settling, channel and model, vicm 2.15 V
     - 221.6 and 224.1 ns
     - 225.0 and 230.1 ns
     - 222.1 and 224.2 ns
   * - Settling difference, worst (row within 10%)
     - 1.69%
     - 5.07%
     - 1.05%
   * - THD at 100 kHz, full scale, vicm 2.15 V, channel and model
     - -88.0 and -88.1 dB
     - -92.9 and -93.1 dB
     - -112.7 and -111.3 dB
   * - Differential phase margin, worst vicm, channel and model
     - 66.8 and 67.1 deg
     - 68.3 and 68.6 deg
     - 65.8 and 66.0 deg
   * - Phase margin difference, worst vicm (row within 3 deg)
     - 0.27 deg
     - 0.32 deg
     - 0.19 deg
   * - Gain difference, worst vicm (row within 0.1%)
     - 0.0010%
     - 0.0015%
     - 0.0012%
   * - Model gain error against -2, worst vicm (row within 1%)
     - 0.045%
     - 0.076%
     - 0.029%
   * - Switch fit residual, worst vicm (row at most 0.1 Ohm)
     - 0.016 Ohm
     - 0.056 Ohm
     - 0.011 Ohm
   * - Output from a 1 MHz tone on channel 1, channel and model (estimate)
     - -84.98 and -84.98 dB
     - -84.28 and -84.28 dB
     - -85.75 and -85.76 dB

With the core extracted the model settles within 5.1% of the channel at
every corner: at ss_cold and vicm 1.15 V it settles 11 ns after the
channel, and within 1.7% elsewhere. It follows the channel's loop within
0.33 degree and its gain within 0.002% at every corner. Its THD at 100 kHz
agrees within 0.2 dB at tt and ss_cold, and reads 1.4 dB high at ff_hot,
where the switch path is almost flat over the swing and the THD is about
20 dB lower than at the other corners. The model reads low at tt and
ss_cold and high at ff_hot, so take its sweeps as estimates within the 3 dB
that the row allows. On the schematic (``signoff sim`` with
``--schematic``, 2026-12-25) it settled within 2% at every corner and its
THD read 1.7 dB high at ff_hot.

Second load
~~~~~~~~~~~

The model is fitted with the ADC's 4 pF on each output, and the load enters
only through the output stage's own impedance. To check that, the
``model_load`` testbench fits the model as above and then runs the model
and the channel with a second 4 pF on each output, 8 pF in all. No row uses
it, so ``signoff run`` leaves it out and CI does not run it. Run it by hand
with ``make load``, or with ``signoff sim signoff/sagvane.toml model_load
--corner tt --schematic`` as here.

.. list-table:: 8 pF on each output at tt (model against schematic, ``signoff sim signoff/sagvane.toml model_load --corner tt --schematic``, 2026-12-25)
   :header-rows: 1

   * - Figure
     - vicm 1.15 V
     - vicm 2.15 V
   * - 0.1% settling, channel and model
     - 310.0 and 306.6 ns (1.1%)
     - 323.9 and 318.3 ns (1.8%)
   * - Differential phase margin, channel and model
     - 61.5 and 61.8 deg
     - 60.0 and 60.2 deg
   * - Loop unity-gain frequency, channel and model
     - 4.73 and 4.71 MHz
     - 4.75 and 4.73 MHz

With 4 pF the same channel settles in 190.1 and 210.0 ns with 71.4 and 70.2
degrees of margin, so the model follows a doubled load within 2%.

Model sweeps
~~~~~~~~~~~~

The sweeps below are from ``signoff sim signoff/sagvane.toml sweeps --corner
CORNER --schematic`` on 2026-12-25, the model fitted at each corner from the
schematic blocks as above. ``make sweeps`` runs the same testbench on the
core-extracted blocks. THD is of the differential output, full scale
(2 Vpp differential) and half scale, at vicm 2.15 V, where the switch sets
it. Crosstalk is the differential output for a 1 V differential tone on
channel 1 with channel 0 selected, at vicm 1.65 V. These sweeps analysed
the last two periods of 2.5. The model testbench now analyses the last
period of 1.5 (Design notes, "CI over its CPU budget"); at 100 kHz and tt
the two gave the same THD within 0.02 dB on the channel and on the model.
The sweeps were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD, full scale, 1 kHz to 100 kHz
     - -88.1 to -88.3 dB
     - -92.9 to -93.1 dB
     - -110.1 to -111.1 dB
   * - THD, full scale, 300 kHz
     - -85.1 dB
     - -88.3 dB
     - -90.4 dB
   * - THD, half scale, 1 kHz to 100 kHz
     - -100.7 to -100.8 dB
     - -102.4 to -102.6 dB
     - -121.4 to -122.2 dB
   * - THD, half scale, 300 kHz
     - -97.5 dB
     - -99.6 dB
     - -102.5 dB
   * - Crosstalk at 100 kHz (estimate)
     - -105.1 dB
     - -104.1 dB
     - -105.7 dB
   * - Crosstalk at 1 MHz (estimate)
     - -85.1 dB
     - -84.2 dB
     - -85.7 dB
   * - Crosstalk at 10 MHz (estimate)
     - -70.0 dB
     - -69.2 dB
     - -71.2 dB

Below 100 kHz the model's THD is flat, set by the switch path's curvature.
At 300 kHz the third harmonic lies near 1 MHz, where the loop gain is about
14 dB, and the output stage's distortion shows. Every figure meets the
-66 dB of the specification, which asks for it at 10 kHz only. Crosstalk
rises 20 dB a decade through the open switch's capacitance up to about
10 MHz, near the loop's crossing, then falls with the loop. No sweep point
failed.

.. figure:: plots/thd_sweep.png

   Model THD against frequency, vicm 2.15 V (``doc/plots/sweeps.gp``).

.. figure:: plots/crosstalk_sweep.png

   Model crosstalk against frequency, vicm 1.65 V, an estimate until the
   mux is drawn (``doc/plots/sweeps.gp``).

Figures without a row
---------------------

These figures are ones that a user of a SAR driver looks for, although no
row limits them. None is run in CI. Each names the run that made it, on
2026-12-25, with the core extracted.

Output offset
~~~~~~~~~~~~~

The ``gain`` testbench prints the differential output offset at zero input
(``offset_mv``), the intercept of its line through plus and minus 0.4 V.
The figures are from ``signoff sim signoff/sagvane.toml gain --corner CORNER
--samples 30`` at each corner, summed up by ``tclsh scripts/offset.tcl``
over the 30 mismatch samples. Without mismatch the offset is below 1e-8 mV.

.. list-table::
   :header-rows: 1

   * - vicm
     - tt, mean and 3 sigma
     - ss_cold, mean and 3 sigma
     - ff_hot, mean and 3 sigma
   * - 1.15 V
     - 0.95 mV, 27.7 mV
     - 0.95 mV, 27.7 mV
     - 0.96 mV, 27.9 mV
   * - 2.15 V
     - 0.89 mV, 27.7 mV
     - 0.89 mV, 27.7 mV
     - 0.90 mV, 27.8 mV

The widest bound, mean plus 3 sigma, is 28.8 mV at ff_hot, 1.4% of the 2 V
full scale. The gain error row takes the slope of the same two points, so
the offset does not enter it. Calibrate the offset out if you need better.

Output noise
~~~~~~~~~~~~

ngspice has no noise in transient, so the output noise is a small-signal
estimate from ``.noise``, not a row. ``signoff sim signoff/sagvane.toml noise
--corner CORNER`` gives 357 uV rms at tt, 323 uV rms at ss_cold and 396 uV
rms at ff_hot, integrated over 10 Hz to 1 GHz on the differential output.
Most of it comes from rin and rf.

Overload recovery
~~~~~~~~~~~~~~~~~

The ``overload`` testbench drives channel 0 at vicm 1.65 V to twice full
scale (each pin 0.5 V from vicm) for 2 us, then returns through a 2 ns edge
to full scale of the opposite sign. The figure is the time from the edge
until the differential output stays within 2 mV of its final value. The
figures are from ``signoff sim signoff/sagvane.toml overload --corner
CORNER``.

.. list-table::
   :header-rows: 1

   * - Overload
     - tt
     - ss_cold
     - ff_hot
   * - in0p raised, output held at -2 V, recovery
     - 286 ns
     - 300 ns
     - 319 ns
   * - in0p lowered, output held at +2 V, recovery
     - 289 ns
     - 303 ns
     - 319 ns

At twice full scale the driver does not saturate. The output common mode
rises by up to 170 mV while the overload lasts, because each output sits
1 V from vocm, beyond the CMFB pairs' linear range, and it returns with the
differential output. The return is then a 3 V differential step. With each
pin at the edge of its range (0.75 V from vicm, ``--at overdrive=0.75``) the
upper output clips at ss_cold and the driver recovers in 448 ns, and in
352 ns at tt and 375 ns at ff_hot. The output never takes the sign of the
input, and the common-mode loop never latches.

An off pin outside the supplies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pin range is 0.9 to 2.4 V. An off pin held beyond the supplies draws
current through its ESD stage and its off switch into the selected channel.
The figures below are from ``signoff sim signoff/sagvane.toml overvoltage
--corner CORNER``. Channel 0 is at full scale and in1p is held 0.3 V past a
rail through 50 Ohm.

.. list-table::
   :header-rows: 1

   * - Fault
     - tt
     - ss_cold
     - ff_hot
   * - in1p at avdd + 0.3 V, output error as a share of 2 V
     - 0.039%
     - below 0.001%
     - 1.57%
   * - in1p at avdd + 0.3 V, current into the pin
     - 0.68 uA
     - below 0.01 uA
     - 29.9 uA
   * - in1p at -0.3 V, output error as a share of 2 V
     - 0.005%
     - below 0.001%
     - 0.43%
   * - in1p at -0.3 V, current out of the pin
     - 0.09 uA
     - below 0.01 uA
     - 9.8 uA

Above avdd, the off switch's PMOS conducts as soon as its pin passes its
gate at avdd, and the ESD clamp cannot hold the pin's side below avdd without
far more leakage. Keep every pin within the supplies if the selected channel
must stay accurate.

Selecting a channel
-------------------

Drive the select pins from the select logic. On a change of channel it
drives every select low for one clock (20 ns at 50 MHz) before it raises the
new one, and the idle gate holds the loop during that clock. The level
shifter turns a channel's gates off within 11.3 ns at every corner that CI
and the crossing run simulate, so the two channels never conduct together.
The ``channel`` testbench walks the four channels through the logic under
d_cosim and gives the gaps in the table above. If you drive the pins
without the logic, keep every select low for at least 20 ns between two
channels. With sel3 and sel0 changed on one edge, the channel testbench
of the CI run at commit ef81721, before the logic drove it, gave 0.75 ns of
overlap at ff_hot, during which the two sources drive each other through
the mux.

The logic's own testbench (``logic``) checks it against a reference model
of the selection, with every select sampled every 5 ns from 1 ns after reset
is asserted, and fails on any unknown output. The flow script (``flow``)
takes it through the stock OpenROAD flow and times it at the slow and fast
corners with a 5% derate.

Layout
------

The OTA, the CMFB and rnet are drawn by one Magic script each
(``layout/``), from the kit's device generators, with every strap painted
between named device terminals. ``make layout`` writes their GDS into
``build/gds``. Each passes the kit's KLayout DRC deck with no error and
matches its schematic in LVS in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - ota
     - 11505 um2
     - Input pair crossed over two rows with its dummies (MD1) on avss at the row ends, loads crossed over two rows, tail and output sinks in one common-centroid group over four rows, second stage crossed over two rows, every mirror with 5 um fingers like the bias reference, every strap mirrored about the centre line, the halves of each differential net joined across it on Metal5 jogs between avss shields, nulling resistors and Miller capacitors mirrored
   * - cmfb
     - 16621 um2
     - Pair A and pair B interleaved about one centroid in two rows with dummies, the four tails likewise, RA and RB interdigitated in one row of 34 um segments with end dummies, the sa and sb columns mirrored, the joins across the centre line in channels between avss shields
   * - rnet
     - 9212 um2
     - All 24 rin and rf units of both sides in one row, each unit's partner of the other side at its image through the centre, port tracks outp, vxp, mxp above the row and outn, vxn, mxn below it, end dummies tied to avss
   * - select logic
     - 426 um2 of cells in a 140.6 um by 142.4 um die
     - Placed and routed by the stock flow

Each drawn block's configuration holds two rows on its arrangement, both at
tt only, because no corner moves the drawn geometry. The centroid row
(``scripts/centroid.tcl``) reads the device positions of the flat
extraction and gives the largest distance between the area-weighted
centroids of the groups of one matched set, at most 0.1 um. The coupling
row (``scripts/coupling.tcl``) reads the coupling capacitances of the
netlist that signoff extracts. It compares each p net's coupling to every
other net with its n partner's coupling to that net's mirror image, and
gives the largest difference as a share of the larger coupling, at most
20%. A comparison where both couplings are under 0.1 fF is left out, and
the unlabelled resistor bodies count as one net.

The figures below are extracted, from ``signoff run signoff/ota.toml``,
``signoff run signoff/cmfb.toml`` and ``signoff run signoff/rnet.toml`` on
2026-12-25, each of which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Block
     - Centroid offset (``*_centroid``)
     - Coupling imbalance (``*_coupling``)
     - Worst coupling
   * - ota
     - 0.000 um
     - 1.6%
     - g2n to outp 0.150 fF against g2p to outn 0.152 fF
   * - cmfb
     - 0.000 um
     - 14.3%
     - ra2 to the resistor bodies 0.169 fF against rb2 0.145 fF
   * - rnet
     - 0.000 um
     - 0.0%
     - every comparison equal to within 1 aF

The CMFB's figure comes from the middle straps of RA and RB (ra2 and rb2).
Both cross the centre line, so they stand at two heights above the
resistor row and are not mirrored. The difference is 0.024 fF between two
inner nodes of the degeneration.

Two of the kit's rules are measured again by ``scripts/layout_rules.py`` in
``make check``, on every drawn analog block. Every part of an N+ area outside
an n-well lies within 20 um of a substrate tie (LU.b): the worst distance is
2.94 um in the OTA and 3.95 um in the CMFB, and rnet has no N+ area
(``scripts/layout_rules.py build/gds/*.gds`` on the layouts above). No
drawn block breaks the wide-metal spacing rules on Metal1 to Metal5 and
TopMetal2.

.. figure:: plots/ota_layout.png

   OTA, 11505 um2 (``doc/plots/layout.py``).

.. figure:: plots/cmfb_layout.png

   CMFB, 16621 um2 (``doc/plots/layout.py``).

.. figure:: plots/rnet_layout.png

   rnet, 9212 um2 (``doc/plots/layout.py``).

.. figure:: plots/select_layout.png

   Select logic after the stock flow (``doc/plots/select_layout.py``).

Curves
------

These curves are drawn by ``make plots`` (``doc/plots/plots.gp``) from
``signoff sim`` runs at tt with the core extracted.

.. figure:: plots/settle.png

   Differential output step, vicm 1.15 V.

.. figure:: plots/loop.png

   Differential and common-mode loop gain by Tian's method, vicm 1.15 V.

.. figure:: plots/startup.png

   Start-up with avdd ramping over 5 us and dvdd 2 us later, channel 0
   selected at a 0.3 V differential input.

The THD and crosstalk curves of the model are under Model sweeps, above.

Sagvane8
--------

``sagvane8`` is the same driver behind an eight-channel mux. Each input pin
has the same secondary ESD stage, and each channel's two sides pass through
a bootstrapped switch (``bootswitch``) instead of a transmission gate. Each
side of the switch is a T: two series hv NMOS share one boosted gate, and a
shunt ties their middle node to vocm while the channel is off. The boosted
gate sits at the pin voltage plus vboost, so the on-resistance hardly moves
with the pin. vboost is avdd through a 225 kohm rppd into 96 pF of
cap_cmim, so a supply tone does not reach the gate drive.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - in0p, in0n to in7p, in7n
     - input
     - 0.9 to 2.4 V
   * - sel0 to sel7
     - input
     - 0 or dvdd, one-hot, active high; all low turns every channel off
   * - refa, refb
     - input
     - 0 or dvdd, the refresh phases from the select logic
   * - outp, outn, vocm, ibias, avdd, dvdd, avss
     - as ``sagvane``
     -

Refresh
~~~~~~~

While a channel is on, leakage slowly drains its boosted gates. A small
pump on each side, clocked by the two refresh phases, tops the bootstrap
capacitor up to vboost. The select logic gives the phases (module
``sagvane_select`` with ``CHANNELS = 8``): each is high for 63 clocks of
every 128 of the 50 MHz core clock, one clock with both low separates them,
they are low during reset, and a swap never falls in the clock where the
selects change. Two refresh shifters (``rshift``) bring them to avdd level
without the select shifters' rail filter.

If the refresh clock stops while dvdd is present, a detector (``refstop``)
raises the hold of every select shifter once either phase has not been high
for about 20 us, which opens every switch and closes the idle shunt. After
reset the detector holds every channel off until both phases have been high
once, about 1.3 us after the logic leaves reset. Every channel is also held
off while dvdd is absent, as in ``sagvane``.

Turning a channel on or off
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A delay chain of about 3 ns a stage at tt orders each change. On turn-on the
shunt opens, the gate is kicked to vboost from the bootstrap capacitor with
its bottom plate held at avss, and then the bottom plate is lifted onto the
pin, so the gate reaches the pin plus vboost about 20 ns after the select's
level shifter. On turn-off the bottom plate goes to avss first, which brings
the gate down to vboost, then the gate is discharged through a cascode and
the shunt closes. No device then sees more than avdd across two terminals
at the end of a step, although edges overshoot (see below).

Supply the avdd pin from a source that can sink current. A current injected
into an off pin above avdd leaves through the ESD clamp PMOS into avdd, and
part of it as holes into the substrate. Below avss most of it leaves as
electrons injected into the substrate, which any n+ nearby can collect. The
drawn switch will therefore place the pin-side junctions (both clamps and
the first series device's outer diffusion) inside a p+ ring and an n-well
ring on avdd, give the two series devices separate diffusions and rings, and
keep the mux line's n+ far from them. The injection figures are not
simulated yet.

Every row
~~~~~~~~~

Each row below is held by ``signoff run signoff/sagvane8.toml`` in CI,
except where it says otherwise. The figures are from the CI run of this
landing (clean-clone ``.ci/run`` of commit 4e5b16f on 2026-12-26, ``SIGNOFF
OPEN``), with the OTA, CMFB and rnet extracted and every other
block from its schematic ("core extracted"). The worst value over tt,
ss_cold and ff_hot is given.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Row
     - Limit
     - Worst
     - Mark
     - Where
   * - Channel route error, tt (main_tt)
     - at most 1%
     - 0.09173 %
     - core extracted, logic in d_cosim
     - tt
   * - Channel route error, each of eight in turn (main)
     - at most 1%
     - 0.1583 %
     - core extracted, logic in d_cosim
     - ff_hot
   * - 0.1% settling of a 2 V step
     - at most 1000 ns
     - 225.6 ns
     - core extracted
     - ss_cold vicm 2.15
   * - Gain error, mean and 3 sigma of 30 samples
     - within 1%
     - -0.16% (tt, nominal, channel 1)
     - open, outside CI
     - tt
   * - THD, 2 Vpp differential at 10 kHz
     - at most -66 dB
     - not run
     - open, outside CI
     - -
   * - Rejection of a 100 kHz supply tone, 30 samples
     - at least 50 dB
     - not run
     - open, outside CI
     - -
   * - Off-channel pin leakage, ff_hot
     - at most 5 nA
     - 0.5674 nA
     - core extracted
     - ff_hot
   * - Differential phase margin (transient, Tian)
     - at least 55 deg
     - 65.33 deg (earlier run)
     - core extracted; outside CI
     - ff_hot vicm 2.15
   * - Common-mode phase margin (transient, Tian)
     - at least 50 deg
     - 67.1 deg (earlier run)
     - core extracted; outside CI
     - ff_hot vicm 2.15
   * - Supply current, tt
     - at most 0.6 mA
     - 0.3249 mA
     - core extracted
     - tt
   * - Off-channel isolation at 1 MHz (stretch, estimate)
     - at most -70 dB
     - -101.3 dB (tt only)
     - outside CI
     - tt
   * - Start-up after a 5 us supply ramp
     - at most 20 us
     - 10.05 us (earlier run)
     - core extracted; outside CI
     - ss_cold
   * - Select logic testbench, eight channels
     - 0 failures
     - 0
     - logic
     - tt
   * - Select logic violations after the flow, eight channels
     - 0
     - 0
     - logic
     - tt
   * - Select logic setup slack, eight channels
     - at least 0 ns
     - 9.162 ns
     - logic
     - tt
   * - Select logic hold slack, eight channels
     - at least 0 ns
     - 0.135 ns
     - logic
     - tt
   * - On-resistance with esd, pins 0.9 to 2.4 V
     - at most 800 Ohm
     - 662 Ohm
     - schematic
     - ss_cold
   * - On-resistance spread over the pin range
     - at most 5%
     - 1.14 %
     - schematic
     - ff_hot
   * - Boosted gate droop between swaps, ff_hot
     - at most 30 mV
     - 2.814 mV
     - schematic
     - ff_hot
   * - Switch open after the refresh stops
     - at most 100 us
     - 21.93 us
     - schematic
     - ss_cold
   * - Device stress above avdd over the walk (unmet)
     - at most 0.1 V
     - 0.257 V
     - core extracted
     - ss_cold
   * - Idle shunt gate while a channel is on
     - at most 0.1 V
     - 3.3e-07 V
     - core extracted
     - ff_hot
   * - Break before make in the walk
     - at least 10 ns
     - 13.84 ns
     - core extracted
     - ff_hot
   * - Refresh phase high level below avdd, 0.4 pF
     - at most 0.1 V
     - 4.5e-09 V
     - schematic
     - ff_hot
   * - Refresh phase low level above avss, 0.4 pF
     - at most 0.1 V
     - 5.9e-07 V
     - schematic
     - ff_hot
   * - Boost filter pole
     - at most 10 kHz
     - 8.999 kHz
     - schematic
     - ff_hot
   * - idle8 output while any enable is high
     - at most 0.1 V
     - 2.9e-07 V
     - schematic
     - ff_hot

The rows of gain error, THD, supply rejection, the loop margins and
start-up, and the isolation stretch row, run outside CI from
``extended/sagvane8.toml`` (``make extended``), because their transients
take several CPU hours in all. They stand open in ``signoff/pending`` until
they have run in full. The loop margins and start-up in the table come from
an earlier ``signoff run`` of the same circuit on 2026-12-26, before they
moved out of CI. The gain error and isolation come from single ``signoff
sim`` runs at tt with nominal devices; the nominal supply-rejection run at
tt stopped with ngspice's time step too small during the avss tone, and
THD was not run. The device-stress row is not met:
the pump's switches and the mux-side series device see up to 0.26 V above
avdd for a few nanoseconds at turn-off. The injection, overvoltage,
refresh-spur and vboost-rejection figures are not simulated yet.

The loop margins of ``sagvane8`` are taken in a transient, with small tones
at whole megahertz injected first as voltages and then as currents at the
loop break, by Tian's method (``scripts/tian.tcl``). Against the AC
measurement of ``sagvane`` in the same CI run of 4e5b16f, at tt, the
transient gave 67.75 and 66.39 deg of differential margin at vicm 1.15 and
2.15 V against 68.13 and 66.76 deg, 75.82 and 74.75 deg of common-mode
margin against 75.90 and 74.98 deg, and a differential crossing of 5.08
against 5.14 MHz at vicm 1.15 V. The transient figures are from the earlier
``signoff run`` of 2026-12-26 on the same circuit; the two channels differ
only in their mux.

.. figure:: plots/ron.png

   On-resistance from pin to mux line, esd included, both sides at each
   corner, from ``signoff sim signoff/sagvane8.toml ron`` on 2026-12-26
   (``doc/plots/ron.gp``). The two sides overlap.

Not yet built
-------------

The mux, ESD stages, level shifters, idle gate and bias are not drawn yet.
The bootstrapped switch, the refresh shifters, the detector and the boost
filter of ``sagvane8`` are not drawn yet; the bootstrapped switch is the
next part to draw, with the guard rings that the injection case needs (see
Sagvane8).
