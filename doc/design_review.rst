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
     - Three samples (low, high, low, 17.5 us apart) give 2·V_hi - V_lo1 - V_lo2, which cancels a linear drift. Rf·Cf is at least 1 ms at every corner.
     - calib at ±20 % at every corner, started from the settled untrimmed square wave (rows trim, trim_tt). Row pseudo_res_tau prints Rf·Cf at every corner.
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
     - Open. The first-cut amplifier keeps the baseline small during a calibration. Balanced weights are still to be designed.
     - Row cds_baseline, on the pending list.

The fix of C1 changed the sampler of the plan. It was checked by its own benches (rows cds_gain, cds_sign and cds_baseline) and by the calibration runs; no separate review of the changed sampler has been made.

Still open
----------

The fixes of R2 and R8 are in the circuit, but their rows miss: the decision noise is 24 aF rms at the typical corner against 15 aF, and the start-up at fast_hot ends after 100 us because gate leakage pulls the summing nodes away from the outputs. The row of R1 measures a negative time constant for the same reason. C3 is open. The signoff pending list names each of these rows with its figure.
