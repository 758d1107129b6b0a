Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below came with a failing case worked
by hand. The table gives the project's answer to each and the testbench or
run that covers it. Rows R1 to R10 come from the first review, rows S1 to S4
from a second reading of the plan and the specification.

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
       keep each pair under half its tail at 0.5 V.
     - ``stability`` prints f_dm, f_cm and their ratio at every corner and
       vicm (row ``cm_dm_ratio``, 0.8 to 1.25). ``cmfb`` prints each pair's
       steered share over plus and minus 0.5 V (rows ``cmfb_steer_max`` and
       ``cmfb_steer_min``).
   * - R2
     - A registered select has no value in an operating point, so every
       switch is open in a DC or AC testbench and the gain reads near -100%.
     - serious
     - DC and AC testbenches drive sel0 to sel3 from static dvdd-level
       sources through 1 kOhm.
     - ``gain`` and ``leak`` print the selected channel's en and enb.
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
     - No ``.noise`` run is made yet. It is listed in ``signoff/pending``.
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
     - The model is not built yet. It must carry output-stage nonlinearity
       and off-channel coupling from block simulations, and be compared
       with the transistors at one high-frequency THD point and one
       crosstalk point.
     - Listed in ``signoff/pending`` with the model.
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
