Sagvane datasheet
=================

Sagvane takes four differential inputs through secondary ESD stages and a
4:1 transmission-gate mux into an inverting fully differential amplifier with
a gain of -2. The amplifier drives a SAR ADC's 4 pF per side and settles a
2 V differential step to 0.1% well within 1 us. You select a channel with
one-hot, active-high pins at dvdd level. With every select low, the idle
gate ties the amplifier's input resistors to vocm, so the outputs rest at
vocm with the loop at its normal margin.

The OTA, its CMFB and the gain resistors (rnet) are drawn in Magic, and
every channel figure below comes from their extracted netlists, with the mux,
ESD stages, level shifters, idle gate and bias simulated from their
schematics with estimated wire loads. signoff prints such a figure as "met on
the schematic", because part of the channel is still schematic. The model is
not built yet, so no figure comes from it. Each table names the run that made
it.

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
     - 1.15 to 2.15 V, each pin within vicm plus or minus 0.25 V
   * - vocm
     - 1.65 V
   * - ibias
     - 10 uA into the pin
   * - Source
     - 50 Ohm per side
   * - Load
     - 4 pF per side

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives at
wcs, dvdd 1.08 V) and ff_hot (ff, 3.6 V, 125 C, passives at bcs, dvdd
1.32 V).

Figures by corner
-----------------

These figures are from ``signoff run signoff/sagvane.toml`` in the CI run
of 2026-12-25 at commit ef81721 on a clean clone (``.ci/run``, 20 min 50 s on
8 cores), the run that ``make check`` makes, with the core extracted. Where a
row runs at two or three vicm values, the worst is given, or the range where
the row has two bounds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Route error of the selected channel, share of 2 V
     - at most 1%
     - 0.0039%
     - 0.017%
     - 0.021%
   * - 0.1% settling of a 2 V differential step
     - at most 1000 ns
     - 261 ns
     - 233 ns
     - 277 ns
   * - Gain error, mean plus and minus 3 sigma of 30 mismatch samples
     - within 1%
     - -0.24 to 0.24%
     - -0.21 to 0.27%
     - -0.27 to 0.17%
   * - THD, 2 Vpp differential output at 10 kHz
     - at most -66 dB
     - -88.3 dB
     - -92.6 dB
     - -97.2 dB
   * - Differential phase margin
     - at least 55 deg
     - 63.3 deg
     - 64.8 deg
     - 62.3 deg
   * - Common-mode phase margin
     - at least 50 deg
     - 73.5 deg
     - 79.0 deg
     - 65.5 deg
   * - f_cm over f_dm
     - 0.8 to 1.25
     - 0.96 to 0.97
     - 0.83 to 0.84
     - 1.15 to 1.18
   * - Differential phase margin, every channel off
     - at least 55 deg
     - 64.5 deg
     - 65.9 deg
     - 63.7 deg
   * - Common-mode phase margin, every channel off
     - at least 50 deg
     - 74.2 deg
     - 79.6 deg
     - 66.5 deg
   * - Start-up from the start of a 5 us supply ramp
     - at most 20 us
     - 13.5 us
     - 9.5 us
     - 10.1 us
   * - Start-up with every channel off, bias current late
     - at most 20 us
     - 6.1 us
     - 6.1 us
     - 6.0 us
   * - Off-channel isolation at 1 MHz, estimate (stretch)
     - at most -70 dB
     - -85.1 dB
     - -84.1 dB
     - -85.7 dB
   * - Largest share of a CMFB device tail steered at 0.5 V
     - at most 50%
     - 35.3%
     - 33.5%
     - 36.9%
   * - Smallest steered share in the closing sense
     - at least 20%
     - 35.1%
     - 33.3%
     - 36.4%
   * - Supply rejection, nominal devices, worst of avdd, dvdd and avss at zero and full-scale input of both signs and vicm 1.15, 1.65 and 2.15 V
     - at least 50 dB
     - 62.5 dB
     - 58.5 dB
     - 63.2 dB
   * - Channels on at once in four power-up orders
     - at most 1
     - 1
     - 1
     - 1

The supply rejection row runs 30 mismatch samples at tt with a tone on each
of avdd, dvdd and avss. Its worst sample gave 58.1 dB against at least 50 dB,
set by avss. The off-channel leakage row runs at ff_hot alone and gave
1.87 nA against at most 5 nA, in the worst of seven pin states. The supply
current row runs at tt alone and gave 0.285 mA against at most 0.6 mA. The
level shifter flips in 6.4 ns at ss_cold with avdd 3.0 V and in 11.3 ns with
avdd 3.6 V (at most 200 ns).

The isolation figure is an estimate. Until the mux is drawn, each side of
every switch carries an estimated 7.2 fF across it, the metal1 coupling of
its drain and source strips.

Drawn blocks alone
------------------

Each drawn block has a configuration of its own, which checks DRC and LVS
and holds one row on the block alone, on its extracted netlist. These
figures are from the same CI run. The CMFB runs at two crossings as well:
ff_cold_bcs (ff, -40 C, 3.6 V, bcs passives) and ss_cold_bcs (ss, -40 C,
3.0 V, bcs passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst, extracted
     - Where
   * - OTA open-loop DC gain, loaded as in the channel
     - at least 66 dB
     - 72.6 dB
     - ff_hot, input common mode 1.98 V
   * - OTA open-loop unity-gain frequency
     - 12 to 18.75 MHz
     - 12.1 to 14.3 MHz
     - 12.1 MHz at ff_hot
   * - CMFB largest steered share at 0.5 V
     - at most 50%
     - 40.0%
     - ff_cold_bcs
   * - CMFB smallest steered share in the closing sense
     - at least 20%
     - 33.3%
     - ss_cold
   * - rnet gain error with an ideal amplifier, mean plus and minus 3 sigma of 30 samples
     - within 0.2%
     - -0.15 to 0.12%
     - tt
   * - rnet gain error with an ideal amplifier, nominal
     - within 0.2%
     - -0.024%
     - ff_hot

The headroom row (``signoff/headroom.toml``) runs the channel's schematic,
because it probes each device by name, and a capacitance-only extraction has
the schematic's operating point. The least vds above vdsat of any device of
the OTA, CMFB or bias, with the outputs at full scale of both signs and vicm
at 1.15 and 2.15 V, is 179 mV at tt, 124 mV at ss_cold and 244 mV at ff_hot
(at least 100 mV), set by the CMFB tails.

Crossing corners
----------------

The crossings of process, supply, temperature and passives that CI does not
run are recorded in ``doc/crossings.rst``. Every row was met at every
crossing. The thinnest figures there are 55.3 dB of supply rejection at ss,
125 C, 3.0 V and -82.6 dB of THD at ss, -40 C, 3.0 V with bcs passives.

Selecting a channel
-------------------

The select pins are static, one-hot and active high. Keep every select low
for at least 20 ns between two channels, which is one clock of the select
logic at 50 MHz. The level shifter turns its gates on or off within 11.3 ns
at every corner that CI and the crossing run simulate, the slowest at
ss_cold with avdd 3.6 V, so the two channels never conduct together. If two selects
change on one edge, the channels overlap: the ``channel`` testbench changes
sel3 and sel0 on one edge and gives 0.2 ns of overlap at tt and 0.75 ns at
ff_hot (and a 1.1 ns gap at ss_cold). During the overlap the two sources
drive each other through the mux.

An off pin outside the supplies
-------------------------------

The pin range is 0.9 to 2.4 V. An off pin held beyond the supplies draws
current through its ESD stage and its off switch into the selected channel.
The figures below are from ``signoff sim signoff/sagvane.toml overvoltage
--corner CORNER`` on 2026-12-25 with the core extracted. Channel 0 is at
full scale and in1p is held 0.3 V past a rail through 50 Ohm.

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

Further figures from single runs
--------------------------------

Each figure below is from ``signoff sim signoff/sagvane.toml BENCH --corner
CORNER`` on 2026-12-25 with the core extracted and nominal devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current, every channel off (``supply``)
     - 0.285 mA
     - 0.284 mA
     - 0.286 mA
   * - Output noise, 10 Hz to 1 GHz, estimate from ``.noise`` (``noise``)
     - 357 uV rms
     - 323 uV rms
     - 396 uV rms

ngspice has no noise in transient, so the noise figure is a small-signal
estimate of the differential output and is not a row. Most of it comes from
rin and rf.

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
     - 7718 um2
     - Input pair and loads ABBA with dummies, tail and output sinks in one common-centroid NMOS row with dummies, second stage, nulling resistors and Miller capacitors mirrored about the centre line
   * - cmfb
     - 7519 um2
     - Each pair ABBA with dummies, the four tails in two rows about one centroid with dummies, the cmc diode and fixed source side by side, the degeneration resistors at the sides
   * - rnet
     - 9212 um2
     - All 24 rin and rf units of both sides in one row, interdigitated about the centre with end dummies tied to avss

Two of the kit's rules are measured again by ``scripts/layout_rules.py`` in
``make check``, on every drawn block. Every part of an N+ area outside an
n-well lies within 20 um of a substrate tie (LU.b): the worst distance is
5.44 um in the OTA and 3.95 um in the CMFB, and rnet has no N+ area. No
drawn block breaks the wide-metal spacing rules on Metal1 to Metal5 and
TopMetal2.

.. figure:: plots/ota_layout.png

   OTA, 7718 um2.

.. figure:: plots/cmfb_layout.png

   CMFB, 7519 um2.

.. figure:: plots/rnet_layout.png

   rnet, 9212 um2.

Curves
------

The curves are drawn by ``make plots`` from runs at tt with the core
extracted.

.. figure:: plots/settle.png

   Differential output step, vicm 1.15 V.

.. figure:: plots/loop.png

   Differential and common-mode loop gain by Tian's method, vicm 1.15 V.

.. figure:: plots/startup.png

   Start-up with avdd ramping over 5 us and dvdd 2 us later, channel 0
   selected at a 0.3 V differential input.

Not yet characterised
---------------------

The THD-versus-frequency and crosstalk sweeps and the model's settling
figure wait for the Verilog-A model, and stand open in
``signoff/pending``. The mux, ESD stages, level shifters, idle gate and bias
are not drawn yet. They are drawn once the specification is met.
