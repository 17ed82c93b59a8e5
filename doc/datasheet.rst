Wenlock-trim datasheet
======================

Wenlock-trim reads a differential capacitive accelerometer of 144.96 fF per side at a 25 kHz excitation and nulls its static imbalance of up to ±29 fF at enable. After calibration the channel gives outn - outp steps of about 26 uV per aF of C+ - C-, and the comparator is powered down. Every figure below is from the schematic with estimated wire loads, at the corners tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and fast_hot (ff, 1.32 V, 70 °C, bcs passives), in the run named in the README's results.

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

Characteristics
---------------

DATASHEET_TABLE

Calibration
-----------

.. image:: calibration.png

The upper trace is outn - outp during a calibration at +20 % imbalance at the typical corner, from the sign-off run's calibration bench. The lower trace is the step of each frame, half of 2 V_hi - V_lo1 - V_lo2, which the search drives towards zero; done rises at the dashed line, and 1 g is applied 110 us later. The plot is written by scripts/plot_calibration.py from that run's calib.txt.

Limitations
-----------

The amplifier loses its operating point about 12 ms after the reset opens, because the input pair's gate leakage charges the summing nodes through the feedback resistor. A calibration right after the power-on reset is unaffected. At fast_hot the residual at ±20 % reaches about ±600 aF, because the sampler passes part of the output baseline to the comparator. The design notes describe both.
