Crossings and recalibration
===========================

The sign-off corners pair slow process with cold and 1.08 V, and fast process with hot and 1.32 V. The crossings below take each block's shortest bench to the other ends of those ranges, outside CI. You run them with ``make crossings`` and ``make recalibration``, which leave their listings in build/.

Crossings
---------

=================  =======  ==========  ======  =================
corner             process  supply (V)  temp    rhigh and cap_cmim
=================  =======  ==========  ======  =================
slow_cold_high     ss       1.32        0 C     wcs
fast_hot_low       ff       1.08        70 C    bcs
fast_hot_wcs       ff       1.32        70 C    wcs
slow_cold_bcs      ss       1.08        0 C     bcs
=================  =======  ==========  ======  =================

The benches are startup, loop_cv, loop_cmfb, loop_icmfb, pseudo_res, cds, buffer, loop_buffer, loop_vcmc and gain, run with ``make crossings JOBS=2`` on commit a851b72.

Every row of the DAC buffers, the sampler, the vcmc follower, the pseudo-resistors and the gain is met at all four crossings. The buffer headroom is lowest at fast_hot_low.

These failed:

- startup misses 100 us at fast_hot_low and fast_hot_wcs, where the servo's target sits above the outputs (row servo_offset in the listing), the same cause as the startup miss at fast_hot, which is on the pending list.
- loop_cv, loop_cmfb and loop_icmfb have no operating point at slow_cold_high and slow_cold_bcs, where the power-up stops with a time step too small (on rst_n, the fixture's ibias or sp), as at slow_cold (design notes, operating point of the small-signal benches).
- loop_cmfb printed a phase margin a turn too high at fast_hot_wcs. Every loop bench now folds the phase before it takes the margin (design notes).

The three loop rows have no value in the listing because two of their four runs failed. Their runs at fast_hot_low and fast_hot_wcs printed phase margins in build/crossings.log, above each row's limit.

.. include:: crossings_listing.rst

Recalibration
-------------

A chip that calibrates long after power-on sees the untrimmed square wave settled around its mean instead of a fresh reset. ``make recalibration JOBS=4`` raises en 5.01875 ms after the reset opens, at every corner and at imbalances of -0.2 and +0.2, on the same commit a851b72. Every run completes and meets the residual and time rows of a calibration after power-on. Each run covers about 6 ms of the channel, six times a calibration after power-on.

.. include:: recalibration_listing.rst
