Sagvane datasheet
=================

Sagvane takes four differential inputs through secondary ESD stages and a
4:1 transmission-gate mux into an inverting fully differential amplifier with
a gain of -2. The amplifier drives a SAR ADC's 4 pF per side and settles a
2 V differential step to 0.1% well within 1 us. You select a channel with
one-hot, active-high pins at dvdd level. With every select low, the idle
gate ties the amplifier's input resistors to vocm, so the outputs rest at
vocm with the loop at its normal margin.

Every figure here comes from the transistor schematic with estimated wire
loads. None is extracted from a layout yet, and none comes from the model,
which is not built yet. Each table names the run that made it.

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
of 2026-12-25 on a clean clone, the run that ``make check`` makes, all on the
schematic. Where a row runs at
two or three vicm values, the worst is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Route error of the selected channel, share of 2 V
     - at most 1%
     - 0.0033%
     - 0.016%
     - 0.020%
   * - 0.1% settling of a 2 V differential step
     - at most 1000 ns
     - 229 ns
     - 233 ns
     - 228 ns
   * - Gain error, mean plus and minus 3 sigma of 30 mismatch samples
     - within 1%
     - -0.19 to 0.17%
     - -0.16 to 0.20%
     - -0.22 to 0.10%
   * - THD, 2 Vpp differential output at 10 kHz
     - at most -66 dB
     - -88.3 dB
     - -92.6 dB
     - -97.3 dB
   * - Differential phase margin
     - at least 55 deg
     - 67.5 deg
     - 69.5 deg
     - 66.0 deg
   * - Common-mode phase margin
     - at least 50 deg
     - 73.8 deg
     - 78.5 deg
     - 67.6 deg
   * - f_cm over f_dm
     - 0.8 to 1.25
     - 0.98
     - 0.87
     - 1.16
   * - Differential phase margin, every channel off
     - at least 55 deg
     - 68.6 deg
     - 70.5 deg
     - 67.3 deg
   * - Common-mode phase margin, every channel off
     - at least 50 deg
     - 74.6 deg
     - 79.1 deg
     - 68.6 deg
   * - Start-up from the start of a 5 us supply ramp
     - at most 20 us
     - 13.5 us
     - 9.4 us
     - 10.1 us
   * - Start-up with every channel off, bias current late
     - at most 20 us
     - 5.9 us
     - 6.0 us
     - 5.8 us
   * - Off-channel isolation at 1 MHz (stretch)
     - at most -70 dB
     - -174 dB
     - -172 dB
     - -175 dB
   * - Largest share of a CMFB device tail steered at 0.5 V
     - at most 50%
     - 46.6%
     - 45.3%
     - 46.9%
   * - Supply rejection, nominal devices, worst of zero and full-scale input
       of both signs at vicm 1.15, 1.65 and 2.15 V
     - at least 50 dB
     - 69.0 dB
     - 63.4 dB
     - 70.6 dB
   * - Channels on at once in four power-up orders
     - at most 1
     - 1
     - 1
     - 1

The supply rejection row runs 30 mismatch samples at tt. Its worst sample
gave 62.3 dB against at least 50 dB. The off-channel leakage row runs at
ff_hot alone and gave 1.87 nA against at most 5 nA. The supply current row
runs at tt alone and gave 0.255 mA against at most 0.6 mA. The level shifter
flips in 6.4 ns at ss_cold with avdd 3.0 V and in 11.3 ns with avdd 3.6 V
(at most 200 ns).

The isolation figures are numerical noise of the schematic. The kit's model
gives the off gates almost no drain-to-source capacitance, and the symmetric
mux cancels what couples through the gate nodes. The drawn layout will set
the real figure.

Further figures from single runs
--------------------------------

Each figure below is from ``signoff sim signoff/sagvane.toml BENCH --corner
CORNER`` on 2026-12-25, on the schematic, with nominal devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current, every channel off (``supply``)
     - 0.255 mA
     - 0.254 mA
     - 0.256 mA
   * - Output noise, 10 Hz to 1 GHz, estimate from ``.noise`` (``noise``)
     - 347 uV rms
     - 312 uV rms
     - 387 uV rms

ngspice has no noise in transient, so the noise figure is a small-signal
estimate of the differential output and is not a row. Most of it comes from
rin and rf.

Curves
------

The curves are drawn by ``make plots`` from runs at tt on the schematic.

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
figure wait for the Verilog-A model. Extracted figures wait for the drawn
core. Both stand open in ``signoff/pending``.
