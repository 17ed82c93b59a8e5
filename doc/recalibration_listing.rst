.. Written by scripts/results.py --listing from the spec/values.csv of ``make recalibration JOBS=4``.

Made by ``make recalibration JOBS=4``.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Status
   * - recalibration_residual
     - tt enable_at=5.01875m imbalance=-0.2
     - -33.85 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_residual
     - tt enable_at=5.01875m imbalance=0.2
     - 32.31 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_residual
     - slow_cold enable_at=5.01875m imbalance=-0.2
     - -42.16 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_residual
     - slow_cold enable_at=5.01875m imbalance=0.2
     - 42.17 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_residual
     - fast_hot enable_at=5.01875m imbalance=-0.2
     - -11.93 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_residual
     - fast_hot enable_at=5.01875m imbalance=0.2
     - 11.97 aF
     - -150 to 150 aF
     - met (schematic)
   * - recalibration_time
     - tt enable_at=5.01875m imbalance=-0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)
   * - recalibration_time
     - tt enable_at=5.01875m imbalance=0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)
   * - recalibration_time
     - slow_cold enable_at=5.01875m imbalance=-0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)
   * - recalibration_time
     - slow_cold enable_at=5.01875m imbalance=0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)
   * - recalibration_time
     - fast_hot enable_at=5.01875m imbalance=-0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)
   * - recalibration_time
     - fast_hot enable_at=5.01875m imbalance=0.2
     - 11.84 periods
     - ≤ 16 periods
     - met (schematic)

Rows without a value in that run:

- none
