Design review
=============

The findings below come from reviews of the plan made before any circuit existed, each a concrete case worked through the plan by hand. R1 to R8 were fixed in the plan itself. C1 and C2 come from a second reading of the plan and were fixed in the circuit and the controller. Each row gives the fix and the test or run that now covers it. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At an imbalance of +20 % the untrimmed baseline relaxes through Rf between a low and a high sample 20 us apart. With Rf·Cf = 1 ms each decision reads 7.6 mV of drift (290 aF) and the search ends near -190 aF. A run that starts from an operating point hides it.
     - serious
     - First three samples (low, high, low, 17.5 us apart). After the first circuit this was replaced by the per-frame Cf reset of R12 and the two-sample sampler of R10. Rf·Cf is at least 1 ms at every corner.
     - calib at ±20 % at every corner (rows trim, trim_tt), the recalibration target, and row pseudo_res_tau at every corner.
   * - R2
     - OTA white noise sampled at each decision was not budgeted. Unlimited, it adds 35 to 74 aF rms a decision. A transient is noiseless and cannot show it.
     - serious
     - A 2.2 pF cap_cmim on each output limits the noise bandwidth to about 150 kHz. Decision noise is budgeted at 45 aF for 3 sigma.
     - Row decision_noise: the sampled decision noise estimated from .noise, at most 15 aF rms.
   * - R3
     - A fine span of [c - 1, c + 0.94] coarse steps recovers only downward coarse errors, and the search truncates. A target at the top of a coarse bin, or a noisy last coarse bit, leaves a whole fine step plus noise (145 to 165 aF).
     - serious
     - The fine range holds code 8 plus its half step during the coarse search, and the fine search runs on top of the coarse result. The half-step leg centres the final residual.
     - calib at ±20 % and 0, and row trim_small at ±2 % and just above a coarse threshold.
   * - R4
     - At imbalance 0 the fine plate still swings to the buffer's floor, 82 to 207 aF. A coarse buffer offset dropped at a code hand-over leaves up to 290 aF.
     - serious
     - A plate whose code is zero stays at vss. The buffers have an NMOS common-source output stage that follows to 5 mV. The lowest codes in use are 15.6 mV (coarse 1) and 7.8 mV (fine half step).
     - calib at imbalance 0, rows buffer_error and buffer_floor at every corner.
   * - R5
     - The comparator offset was referred without the attenuation of the sampling network and at a worst-of-8 statistic. At the 3 mV limit the mismatch sum reaches 550 aF against 500 aF.
     - moderate
     - PMOS input pair, 250 fF sampling capacitors, and the doubled step of the three-sample scheme. Budgeted at 3 sigma: 127 aF for a 2 mV design sigma.
     - Rows comparator_offset and trim_mismatch.
   * - R6
     - The strobe shared its clock cycle with the falling excitation edge, so the latch compared a low level with a low level.
     - serious
     - An edge-by-edge schedule keeps every sampling and strobe event at least one clock from each mod edge.
     - The controller's directed test checks the spacing of every event (row ctrl_directed). calib covers the whole sequence.
   * - R7
     - With the plan's first wiring the gain of outp - outn is -26 uV/aF, so a controller written for a positive gain puts the trim on the wrong side.
     - moderate
     - Gain and cmp are defined on outn - outp, positive when C+ > C-. pol is the first decision and a bit is kept while cmp equals pol.
     - The gain bench steps +1 g and -1 g and keeps the sign, and its measurement test checks that swapped outputs give a negative gain. calib at -20 % and +20 %.
   * - R8
     - At power-on the summing nodes start near 0 V and only Rf restores them, which takes about 0.5 s. An enable in that window calibrates a dead amplifier.
     - serious
     - A reset switch across each Cf closes while rst_n is low. Rf is a back-to-back diode-connected pair.
     - Row startup: settling within 100 us at every corner.
   * - C1
     - The single-capacitor sampler of the plan lets its far plate float from the first low sample to the strobe, so it follows every move of its near plate, the cross-over included. The comparator then sees V_lo1 + V_lo2 and never V_hi, so the trim barely moves cmp and a search at +20 % ends at 38 fF instead of 29 fF.
     - serious
     - Two capacitors a side. The first is released at the first low sample and carries the low levels. The second is connected across the two outputs and released at the high sample, so it holds the differential high level, and is then stacked on the first. The comparator sees 2·V_hi - V_lo1 - V_lo2.
     - Row cds_gain: the three-sample gain of the sampler at every corner. calib at every corner.
   * - C2
     - With the half-step leg left on during the fine search, the search truncates to f + 0.5 and the residual spans 0 to 1 fine step (up to 72 aF) instead of ±0.5 step.
     - moderate
     - The half step is off during decisions 7 to 11 and comes on with done. The fine plate is enabled whenever the half step is on, fine code 0 included.
     - The controller's directed test checks both rules at every strobe and at every change of half (row ctrl_directed).
   * - C3
     - Found in simulation of the corrected sampler: stray capacitance on its far and middle plates weights the three samples unequally, so about 31 % of a constant differential level on the outputs reaches the comparator. A baseline of -120 mV, which the second amplifier design left after its leakage settled, moved a calibration at +20 % to a residual of 600 aF.
     - serious
     - Fixed by the two-sample sampler of R10, which replaced the three-sample one.
     - Row cds_baseline at every corner.
   * - C4
     - Fast transistors at 0 °C, +20 %: the search nulled the step with the Cf reset in every frame, which stayed open after done, leaving 227 aF.
     - serious
     - The Cf reset runs after done too.
     - Row trim_fast_cold.

The fix of C1 changed the sampler of the plan, and the second review below replaced it again.

Second review, after the first circuit
--------------------------------------

The first circuit showed three faults that the plan had not foreseen: the input pair's gate leakage, the unequal weights of the three-sample sampler, and overlapping ladder switches. The plan was changed for them, and the changed plan was reviewed by one reviewer who had only the specification and the plan, working concrete cases by hand and with a short numerical model of the linear charge amplifier and the search. R12 to R14 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The input pair's gate leakage flows into summing nodes that only Rf holds. Rf cannot carry it, so the summing nodes creep up and the amplifier locks dead about 12 ms after the reset opens. An Rf that could carry it would be too low for Rf·Cf of 1 ms.
     - serious
     - The input common-mode servo icmfb senses the tail against a replica, and two current-limited, degenerated sinks take the common-mode part of the leakage from sp and sn. Rf carries only the differential part.
     - Rows hold_corners_sum_cm, hold_corners_sum_dm, hold_corners_out_cm and hold_corners_out_dm at every corner, rows hold_sum_cm, hold_sum_dm, hold_out_cm and hold_out_dm over 8 seeds at tt, and icmfb_phase_margin, pseudo_res_tau, startup and servo_offset at every corner. The outputs' drift over seeds is still open, because the servo has no differential part (design notes).
   * - R10
     - The three-sample sampler weights its samples by their own stray capacitance, so about a fifth of a constant output level reaches the comparator. At fast_hot row trim read ±605 aF at ±20 %.
     - serious
     - Two-sample sampler with one series capacitor a side, so a constant level cancels exactly.
     - Row cds_baseline at every corner, rows trim and trim_small.
   * - R11
     - The two switches of a ladder leg overlap at each code change and short vref to vss. Two of 24 mismatch calibrations stopped with a time step too small.
     - serious
     - Break-before-make drive of each leg from a cross-coupled NOR pair.
     - Row trim_mismatch, all 24 calibrations.
   * - R12
     - With a two-sample sampler, a reset released in the high phase leaves the untrimmed step as a baseline that relaxes through Rf for the whole calibration, about 350 aF at Rf·Cf = 1 ms.
     - serious
     - The Cf reset also closes for one clock in every frame (R12 to R13, plates at vss).
     - Row trim_reset_high (reset released in the high phase at fast_hot), the controller's directed test (row ctrl_directed), and the recalibration at every corner, recorded with the crossings.
   * - R13
     - While a Cf reset is closed, the CMFB and the servo set the same node. An offset of a few mV between their targets winds up exponential sinks, which pull up to 0.4 pC from each summing node when the reset opens.
     - serious
     - The servo's error amplifier has its tail opened while any Cf reset is closed, so its output current stops and the sinks, which mirror it at 1/25, turn off instead of winding up. The mirror also limits each sink.
     - Rows startup_targets and startup_sum_cm: start-up over 8 seeds with the servo's target 10 mV either side of the CMFB's.
   * - R14
     - The noise budget counted its allowance per summing node although it is differential, and the decision noise counted one sample at 150 kHz instead of two at 250 kHz, so the typical residual sum reached 153 to 171 aF.
     - moderate
     - Budgets restated per node and for two samples.
     - Rows noise and decision_noise: the .noise spectrum folded with the two-sample transfer, with kT/C of both sampling capacitors.

Still open
----------

The signoff pending list names every row that still misses, with its figure and the attempts made on it.
