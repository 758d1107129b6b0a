Crossing corners
================

The corners that CI runs pair slow devices with the cold end and fast devices
with the hot end. The runs recorded here cross them over the specification's
ranges, once, outside CI. Run them with ``make crossings``, which runs
``signoff run crossings/crossings.toml`` and keeps its log in
``build/crossings.txt``.

The crossing run simulates every block from its schematic, with the
channel's estimated loads on the nets between blocks, so that the
``headroom`` testbench can probe each device by name. The drawn core adds
its extracted wiring in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - avdd
     - dvdd
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C
     - typical
   * - ff_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 125 C
     - bcs
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 3.0 V
     - 1.08 V
     - 125 C
     - typical
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 125 C
     - wcs
   * - ff_cold_bcs
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs

Each testbench is the shortest one of its block: ``channel`` (tgate),
``settle``, ``thd`` with vicm swept from 1.15 to 2.15 V in 0.25 V steps,
``gain`` with nominal devices (rnet), ``psrr`` with nominal devices,
``leak`` (esd), ``stability`` (ota, idle), ``supply`` (bias), ``lshift``,
``cmfb``, ``sequence`` (monitor), ``startup`` and ``headroom``. The rows
hold the same limits as in CI.

Results
-------

Every row was met at every crossing, in the run of ``make crossings`` at
commit dd87ea2 on 2026-12-25 with the 80 uA output sinks (240 s on eight
cores, 31 min of CPU time, ``SIGNOFF PASS``). The table gives the worst
figure at each crossing over the row's vicm values. That run used the
testbenches as they stood then: the channel walk held each channel for
4.2 us, ``thd`` analysed two periods of a 250 us run, and ``lshift`` took a
0.2 ns step. They were shortened afterwards to keep CI within its CPU
budget (Design notes, "CI over its CPU budget"), and the crossings
were not run again with the shorter testbenches.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - sf_cold
     - fs_hot
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_bcs
   * - Channel route error (%)
     - at most 1
     - 0.065
     - 0.034
     - 0.042
     - 0.024
     - 0.039
     - 0.061
     - 0.024
     - 0.015
   * - 0.1% settling (ns)
     - at most 1000
     - 238
     - 195
     - 220
     - 189
     - 239
     - 188
     - 229
     - 184
   * - THD, vicm 1.15 to 2.15 V (dB)
     - at most -66
     - -86.8
     - -100.4
     - -87.0
     - -97.9
     - -92.0
     - -82.6
     - -98.9
     - -99.5
   * - Gain error, nominal (%)
     - within 1
     - -0.073
     - 0.095
     - -0.074
     - 0.084
     - -0.051
     - -0.076
     - 0.066
     - 0.056
   * - Supply rejection, worst supply (dB)
     - at least 50
     - 55.4
     - 65.6
     - 57.9
     - 66.0
     - 57.6
     - 57.3
     - 65.6
     - 64.7
   * - Off-pin leakage (nA)
     - at most 5
     - 0.74
     - 0.03
     - 1.19
     - 0.01
     - 0.59
     - 0.01
     - 1.87
     - 0.03
   * - Differential margin (deg)
     - at least 55
     - 70.3
     - 69.5
     - 68.6
     - 70.2
     - 69.8
     - 68.6
     - 71.1
     - 68.0
   * - Common-mode margin (deg)
     - at least 50
     - 70.2
     - 76.5
     - 66.4
     - 76.6
     - 69.9
     - 72.7
     - 73.7
     - 73.1
   * - f_cm/f_dm
     - 0.8 to 1.25
     - 1.09 to 1.11
     - 0.84 to 0.85
     - 1.15 to 1.17
     - 0.86 to 0.87
     - 1.07 to 1.09
     - 0.95 to 0.97
     - 0.98 to 1.00
     - 0.92 to 0.93
   * - Idle differential margin (deg)
     - at least 55
     - 71.2
     - 70.4
     - 69.6
     - 71.0
     - 70.6
     - 69.5
     - 71.9
     - 68.9
   * - Idle common-mode margin (deg)
     - at least 50
     - 70.7
     - 76.9
     - 67.0
     - 77.1
     - 70.5
     - 73.2
     - 74.2
     - 73.7
   * - Supply current (mA)
     - at most 0.6
     - 0.323
     - 0.325
     - 0.324
     - 0.324
     - 0.324
     - 0.323
     - 0.325
     - 0.325
   * - Level shifter flip (ns)
     - at most 200
     - 7.6
     - 1.9
     - 3.9
     - 8.8
     - 4.5
     - 5.9
     - 2.8
     - 1.8
   * - CMFB largest steered share (%)
     - at most 50
     - 33.4
     - 36.8
     - 37.1
     - 36.5
     - 33.8
     - 39.8
     - 31.3
     - 40.3
   * - CMFB closing share (%)
     - at least 20
     - 33.1
     - 36.6
     - 36.6
     - 36.4
     - 33.4
     - 39.8
     - 30.9
     - 40.1
   * - Channels on at once in power-up
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Requested channel on after power-up
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Start-up (us)
     - at most 20
     - 8.9
     - 11.7
     - 7.8
     - 12.9
     - 8.6
     - 14.2
     - 12.4
     - 10.3
   * - Least headroom in ota, cmfb, bias (mV)
     - at least 100
     - 148
     - 222
     - 235
     - 158
     - 209
     - 128
     - 239
     - 223

The thinnest figures are the supply rejection at ss_hot (55.4 dB, set by
the avss tone), the THD at ss_cold_bcs near vicm 1.9 V (-82.6 dB, set by the
mux), and the headroom at ss_cold_bcs (128 mV, on the CMFB tails). The
slowest settling is 238.5 ns at fs_hot, within the 250 ns that the 80 uA
sinks aim at. With 60 uA sinks the crossings settled in up to 275 ns
(ff_hot_wcs). The
common-mode steered share peaks at ff_cold_bcs (40.3%), which CI also holds
on the extracted CMFB in its own configuration.

Eight-channel switch
--------------------

The bootstrapped switch's shortest testbench (``droop``: the switch with its
esd cells, a select level shifter and the boost filter, pins at 2.4 V) ran
once at the eight crossings, with ``signoff sim crossings/crossings.toml
droop --corner ...`` on 2026-12-26, schematic netlists. It has no row at
the crossings; CI holds its droop at ff_hot (at most 30 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Droop between swaps
     - Gate drive
   * - ss_hot
     - 0.059 mV
     - 2.845 V
   * - ff_cold
     - stopped: time step too small at 1.17 us
     -
   * - ff_hot_low
     - 0.218 mV
     - 2.824 V
   * - sf_cold
     - 0.039 mV
     - 3.412 V
   * - fs_hot
     - stopped: time step too small at 6.48 us
     -
   * - ss_cold_bcs
     - 0.046 mV
     - 2.828 V
   * - ff_hot_wcs
     - 0.195 mV
     - 3.420 V
   * - ff_cold_bcs
     - 0.037 mV
     - 3.386 V

Failures
--------

The earlier CMFB steered 52.8% of a tail at ff_cold_bcs and 51.9% at
ss_cold_bcs, and left 45.5 mV of headroom on its tails at ss_cold. Both were
mended by the resize in the design notes, and ``signoff/cmfb.toml`` keeps
those two crossings as corners of its own. No other block stopped working or
missed a row at a crossing.

The switch's droop testbench stopped with ngspice's time step too small on
avdd at ff_cold (1.17 us) and fs_hot (6.48 us). These runs are failures,
not figures: they were not mended in this run and stand open in
``signoff/pending``.
