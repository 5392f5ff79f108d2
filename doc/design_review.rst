Design review
=============

The plan was reviewed before any design work, and again later by reading the plan against the
specification. Each row below is a case that breaks the plan, worked through by hand, with the fix
that the design carries and the test or run that covers it. Where the covering part is not built
yet, the case stands on the pending list (``signoff/pending``) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An OTA macromodel without input capacitance misses the 20 to 65 pF that the long pMOS
       pair and its Miller part put on each input, so the model reads the 20 MHz gain 0.5 to
       1.5 dB off the transistors.
     - serious
     - The macromodel gets differential and common-mode input capacitance, a second pole and
       the RZ zero, fitted per corner from the OTA's AC runs.
     - Rows model_gain_error_db and model_if_droop_db at every corner (model not built yet,
       pending).
   * - 2
     - The common-mode loop through RF and the input pair (outputs rise, inputs follow, the tail
       loses headroom, the second stage weakens) was in no bench. The course design oscillated
       there with RA = 20 kohm.
     - serious
     - The cmfb bench adds a common-mode double injection at both OTA outputs with the
       switches open, beside the CMFB loop broken at its output.
     - Row cmfb_pm_deg (both values, every corner), row startup_mv.
   * - 3
     - A second stage of 0.5 mA a side (on the wrong premise that a larger RF halves the output
       current) puts the second pole near 80 MHz and the margin at 46 to 54 deg.
     - serious
     - Second stage of about 1 mA a side, second pole at 2.5 times crossover or more.
     - Rows loop_pm_deg and power_mw.
   * - 4
     - CI time: scaling the course figure of 21 s for 10 ns of four switches gave 35 to 80
       minutes for one whole-mixer run.
     - serious
     - The cost is measured before design work, one instance with ng fingers for each large
       device, a short record, and the gain row shares the phase row's mismatch samples.
     - The measured CPU time of the mixer run and of CI, in the README.
   * - 5
     - At ss_hot a 23 % gate window raises Rin from 45 to 53 ohm and the 20 MHz gain falls to
       5.5 to 6.0 dB.
     - serious
     - RF about 470 ohm, gain budgeted at 20 MHz, drivers sized for a window of 25 % or more
       and edges of 45 ps or less at ss_hot.
     - Row gain_db at every corner and sample; gate windows and edges printed by the mixer
       bench.
   * - 6
     - At ss_cold the switch overdrive falls to about 0.19 V and the IIP3 to 0 to +4 dBm; a
       switch model linear in Vds would pass on the OTA's limits alone.
     - serious
     - Switch current G(Vg - Va) - G(Vg - Vb) with G the integral of the fitted conductance,
       checked once against a transistor two-tone run at ss_cold.
     - Row iip3_dbm at every corner (model not built yet, pending).
   * - 7
     - The gain window is used up at the crossings of passives against transistors (5.55 and
       9.54 dB by the DC formula before the 20 MHz term).
     - moderate
     - Fast drivers cut Rin at the slow end, and RF is centred between the crossings.
     - The crossing runs before the corners close (not run yet, pending).
   * - 8
     - The loop bench's case with I+ closed reaches one input through CC alone, so it nearly
       repeats the open case, and a differential injection on a one-sided load also drives the
       common-mode loops.
     - moderate
     - A third case with the time-averaged source between the I inputs, and the I+ case read
       with both differential and common-mode injection.
     - Row loop_pm_deg (every case).
   * - 9
     - The noise estimate with the static switch resistance reads 0.5 to 0.6 dB low.
     - moderate
     - Rin at the corner from a short transient stands in for Rsw in Eq. (10.5).
     - Row nf_ssb_db.
   * - 10
     - The I/Q phase budget left out the TIAs: separate tail mirrors at 2 % sigma give 0.4 deg.
     - moderate
     - Bias mirror, diodes, tails and RF sized for 0.5 % or less between I and Q.
     - Row iq_phase_deg and its stretch row (five mismatch samples, every corner).
   * - 11
     - A signed IF droop is negative at ff_cold and passes a lone maximum by its sign.
     - moderate
     - Printed as an absolute value.
     - Row model_if_droop_db (model not built yet, pending).
   * - 12
     - With en low the ibias pin had no path, so the bench source lifted it to tens of volts
       and the sinks would start with tens of times their current.
     - moderate
     - The reference diode stays connected whatever en does, en low pulls the mirror's gate
       line to vss, and the bench's reference cannot rise above vdd.
     - Row startup_mv; the enable bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Enabling the mixer with the supply already up was never simulated. With en low both OTAs
       are unbiased, the outputs and, through RF, the inputs can drift to vdd, the pMOS pair is
       then cut off, and only the CMFB pull-downs can bring the outputs back against the
       second-stage load current.
     - serious
     - The pull-downs are sized to sink the whole second-stage current at every corner with the
       CMFB amplifier driving them high. A bench parks both TIAs' inputs and outputs at vdd and
       raises en from there.
     - Row enable_mv at every corner (20 mV, 2 us after en rises).
   * - 2
     - The gain spread at the crossings of passives against transistors is wider than the 6 to
       10 dB window, so no single RF value fits both.
     - serious
     - A static RF trim of about 15 % per step, reviewed with the crossing runs. Not built
       yet.
     - The crossing runs of the mixer bench (6.12 and 10.14 dB with RF at 470 ohm); open on
       the pending list as gain_trim.
   * - 3
     - A signed phase or gain error passes a limit that has only a maximum (an error of -6 deg
       passes 2 deg), and the largest signed value over the samples hides the worst negative
       one.
     - moderate
     - Every phase and gain error figure is an absolute value, the phase wrapped to +-180 deg
       first. The model's gain error and IF droop follow the same rule when the model is
       built.
     - The measurement tests with known errors of either sign (tests/test_measure.py,
       tests/test_mixer.py); rows iq_phase_deg and its stretch rows.
