Wenlock-trim datasheet
======================

Wenlock-trim reads a differential capacitive accelerometer of 144.96 fF per side at a 25 kHz excitation and nulls its static imbalance of up to ±29 fF when you raise en. After calibration the channel gives outn - outp steps of about 26 uV per aF of C+ - C-, and the comparator is powered down. An input common-mode servo sinks the input pair's gate leakage, so the charge amplifier holds its operating point for as long as the supply stays up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 V to 1.32 V
   * - Temperature
     - 0 °C to 70 °C
   * - Reference vref
     - 0.5 V, also the excitation amplitude
   * - Reference current into ibias
     - 1 uA
   * - Clock
     - 400 kHz, 16 clocks a modulation period
   * - Sensor
     - 144.96 fF a side, imbalance -0.2 to +0.2 of C0, 200 aF/g

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range
   * - vdd, vss
     - supply
     - power
     - 1.08 V to 1.32 V
   * - vref
     - in
     - analog
     - 0.5 V through at most 100 Ohm
   * - ibias
     - in
     - analog current
     - 1 uA into the pin
   * - excb
     - in
     - analog
     - complement of the rotor's excitation, 0 to vref
   * - mod
     - in
     - logic
     - excitation phase, high while the rotor is at vref
   * - rst_n
     - in
     - logic
     - low for at least 20 us after the supply is up
   * - sp, sn
     - inout
     - analog
     - summing nodes, to the stators
   * - outp, outn
     - out
     - analog
     - charge-amplifier outputs, about vdd/2 plus thresholds at rest
   * - cmp
     - out
     - logic
     - comparator decision, 1 when C+ > C- net of the trim
   * - coarse[4:0], fine[4:0], half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, amp_rst, strobe, cmp_en
     - in
     - logic
     - from the controller

Characteristics
---------------

Every figure below is from the schematic with estimated wire loads unless its last column says extracted, at the corners tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and fast_hot (ff, 1.32 V, 70 °C, bcs passives). Where a row has mismatch seeds, the range covers them. The noise figures are estimates from .noise, because transient runs are noiseless.

.. results: written by scripts/results.py

.. end of results

Calibration
-----------

.. image:: calibration.png

The upper trace is outn - outp during a calibration at +20 % imbalance at the typical corner. The lower trace is the step of each frame, which the search drives towards zero. done rises at the dashed line, and 1 g is applied about 130 us later. The plot is written by scripts/plot_calibration.py from a calibration run's calib.txt.

Limitations
-----------

The rows on the pending list of the sign-off configuration are not met yet, and the README's results table gives each with its figure. The charge-amplifier outputs swing less above their common mode than below it before the telescopic input stage leaves saturation, and the upward swing has not been characterised at every corner yet.
