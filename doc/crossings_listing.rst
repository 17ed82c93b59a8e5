.. Written by scripts/results.py --listing from the spec/values.csv of ``make crossings JOBS=2``.

Made by ``make crossings JOBS=2``.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - cv_gain
     - slow_cold_high
     - 23.60 uV/aF
     - 20 to 32 uV/aF
     - met (schematic)
   * - cv_gain
     - fast_hot_low
     - 28.26 uV/aF
     - 20 to 32 uV/aF
     - met (schematic)
   * - cv_gain
     - fast_hot_wcs
     - 22.08 uV/aF
     - 20 to 32 uV/aF
     - met (schematic)
   * - cv_gain
     - slow_cold_bcs
     - 28.55 uV/aF
     - 20 to 32 uV/aF
     - met (schematic)
   * - buffer_phase_margin
     - slow_cold_high
     - 109.1 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin
     - fast_hot_low
     - 73.56 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin
     - fast_hot_wcs
     - 93.72 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin
     - slow_cold_bcs
     - 81.96 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - startup
     - slow_cold_high
     - 15.31 us
     - ≤ 100 us
     - met (schematic)
   * - startup
     - fast_hot_low
     - 130.9 us
     - ≤ 100 us
     - missed (schematic)
   * - startup
     - fast_hot_wcs
     - 139.8 us
     - ≤ 100 us
     - missed (schematic)
   * - startup
     - slow_cold_bcs
     - 13.10 us
     - ≤ 100 us
     - met (schematic)
   * - cds_gain
     - slow_cold_high
     - 0.9300 
     - 0.9 to 1
     - met (schematic)
   * - cds_gain
     - fast_hot_low
     - 0.9125 
     - 0.9 to 1
     - met (schematic)
   * - cds_gain
     - fast_hot_wcs
     - 0.9259 
     - 0.9 to 1
     - met (schematic)
   * - cds_gain
     - slow_cold_bcs
     - 0.9178 
     - 0.9 to 1
     - met (schematic)
   * - cds_sign
     - slow_cold_high
     - 0 decisions
     - ≤ 0 decisions
     - met (schematic)
   * - cds_sign
     - fast_hot_low
     - 0 decisions
     - ≤ 0 decisions
     - met (schematic)
   * - cds_sign
     - fast_hot_wcs
     - 0 decisions
     - ≤ 0 decisions
     - met (schematic)
   * - cds_sign
     - slow_cold_bcs
     - 0 decisions
     - ≤ 0 decisions
     - met (schematic)
   * - cds_baseline
     - slow_cold_high
     - 0 
     - ≤ 0.04
     - met (schematic)
   * - cds_baseline
     - fast_hot_low
     - 5.6e-16 
     - ≤ 0.04
     - met (schematic)
   * - cds_baseline
     - fast_hot_wcs
     - 0 
     - ≤ 0.04
     - met (schematic)
   * - cds_baseline
     - slow_cold_bcs
     - 2.8e-16 
     - ≤ 0.04
     - met (schematic)
   * - pseudo_res_tau
     - slow_cold_high
     - 50.00 ms
     - ≥ 1 ms
     - met (schematic)
   * - pseudo_res_tau
     - fast_hot_low
     - 1.445 ms
     - ≥ 1 ms
     - met (schematic)
   * - pseudo_res_tau
     - fast_hot_wcs
     - 1.390 ms
     - ≥ 1 ms
     - met (schematic)
   * - pseudo_res_tau
     - slow_cold_bcs
     - 50.00 ms
     - ≥ 1 ms
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=1 fine=0
     - -0.1599 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=1 fine=1
     - -0.1735 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=2 fine=0
     - -0.1810 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=2 fine=1
     - -0.1857 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=31 fine=0
     - -0.2223 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_high code=31 fine=1
     - -0.2228 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=1 fine=0
     - -0.3344 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=1 fine=1
     - -0.3649 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=2 fine=0
     - -0.3823 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=2 fine=1
     - -0.3936 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=31 fine=0
     - -0.4820 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_low code=31 fine=1
     - -0.4832 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=1 fine=0
     - -0.5360 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=1 fine=1
     - -0.5658 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=2 fine=0
     - -0.5828 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=2 fine=1
     - -0.5937 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=31 fine=0
     - -0.6741 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - fast_hot_wcs code=31 fine=1
     - -0.6751 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=1 fine=0
     - 0.0188 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=1 fine=1
     - 0.0054 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=2 fine=0
     - -0.0020 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=2 fine=1
     - -0.0068 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=31 fine=0
     - -0.0434 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error
     - slow_cold_bcs code=31 fine=1
     - -0.0438 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error_half
     - slow_cold_high code=0 fine=1
     - -0.1278 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error_half
     - fast_hot_low code=0 fine=1
     - -0.2654 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error_half
     - fast_hot_wcs code=0 fine=1
     - -0.4680 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_error_half
     - slow_cold_bcs code=0 fine=1
     - 0.0498 mV
     - -1 to 1 mV
     - met (schematic)
   * - buffer_floor
     - slow_cold_high code=0 fine=0
     - 0.4933 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - slow_cold_high code=0 fine=1
     - -0.1278 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - fast_hot_low code=0 fine=0
     - 0.7610 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - fast_hot_low code=0 fine=1
     - -0.2654 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - fast_hot_wcs code=0 fine=0
     - 0.5299 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - fast_hot_wcs code=0 fine=1
     - -0.4680 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - slow_cold_bcs code=0 fine=0
     - 0.8267 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_floor
     - slow_cold_bcs code=0 fine=1
     - 0.0498 mV
     - ≤ 5 mV
     - met (schematic)
   * - buffer_headroom
     - slow_cold_high code=31 fine=0
     - 41.87 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - slow_cold_high code=31 fine=1
     - 41.85 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - fast_hot_low code=31 fine=0
     - 11.73 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - fast_hot_low code=31 fine=1
     - 11.72 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - fast_hot_wcs code=31 fine=0
     - 15.03 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - fast_hot_wcs code=31 fine=1
     - 15.02 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - slow_cold_bcs code=31 fine=0
     - 35.72 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_headroom
     - slow_cold_bcs code=31 fine=1
     - 35.68 mV
     - ≥ 0 mV
     - met (schematic)
   * - buffer_phase_margin_low
     - slow_cold_high code=1 fine=0
     - 92.97 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - slow_cold_high code=1 fine=1
     - 96.59 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - fast_hot_low code=1 fine=0
     - 84.61 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - fast_hot_low code=1 fine=1
     - 82.52 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - fast_hot_wcs code=1 fine=0
     - 89.33 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - fast_hot_wcs code=1 fine=1
     - 90.01 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - slow_cold_bcs code=1 fine=0
     - 85.15 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_low
     - slow_cold_bcs code=1 fine=1
     - 84.23 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_fine
     - slow_cold_high code=31 fine=1
     - 110.4 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_fine
     - fast_hot_low code=31 fine=1
     - 74.62 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_fine
     - fast_hot_wcs code=31 fine=1
     - 94.86 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - buffer_phase_margin_fine
     - slow_cold_bcs code=31 fine=1
     - 83.02 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - vcmc_phase_margin
     - slow_cold_high reset=1
     - 88.83 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - vcmc_phase_margin
     - fast_hot_low reset=1
     - 89.18 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - vcmc_phase_margin
     - fast_hot_wcs reset=1
     - 88.83 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - vcmc_phase_margin
     - slow_cold_bcs reset=1
     - 89.36 degrees
     - ≥ 45 degrees
     - met (schematic)
   * - servo_offset
     - slow_cold_high
     - 4.576 mV
     - -30 to 30 mV
     - met (schematic)
   * - servo_offset
     - fast_hot_low
     - 26.16 mV
     - -30 to 30 mV
     - met (schematic)
   * - servo_offset
     - fast_hot_wcs
     - 18.48 mV
     - -30 to 30 mV
     - met (schematic)
   * - servo_offset
     - slow_cold_bcs
     - 7.962 mV
     - -30 to 30 mV
     - met (schematic)

Rows without a value in that run:

- cv_phase_margin: 2 of 4 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more
- cmfb_phase_margin: 2 of 4 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more
- icmfb_phase_margin: 2 of 4 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more
