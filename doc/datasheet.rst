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

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Residual after calibration, imbalance -0.2 / 0 / +0.2
     - -144.8 / -37.2 / +144.8
     - -32.0 / -40.4 / +31.9
     - -607.3 / -99.3 / +604.7
     - aF
   * - Enable to done
     - 12.81
     - 12.81
     - 12.81
     - periods
   * - C/V gain after trim
     - 25.81
     - 23.55
     - 28.44
     - uV/aF
   * - Charge-amplifier loop phase margin
     - 90.6
     - no operating point
     - 90.9
     - degrees
   * - Common-mode loop phase margin
     - 51.5
     - no operating point
     - 46.9
     - degrees
   * - DAC buffer phase margin, code 16 / code 1
     - 86.4 / 86.2
     - 107.4 / 92.2
     - 67.3 / 82.2
     - degrees
   * - Power-on settling
     - 11.1
     - 11.1
     - 121.7
     - us
   * - Input-referred noise at 25 kHz, from .noise
     - 0.063
     -
     - 0.087
     - aF/rtHz
   * - Decision noise, from .noise
     - 24.1
     - no operating point
     - 30.6
     - aF rms
   * - Power after calibration, imbalance 0 / ±0.2
     - 13.5 / 14.5
     -
     -
     - uW
   * - Supply current after calibration, imbalance 0 / ±0.2
     - 12.5 / 14.4
     -
     -
     - uA
   * - Comparator offset, sigma of 30 seeds
     - 2.41
     -
     -
     - mV
   * - Sampler three-sample gain
     - 0.925
     - 0.932
     - 0.908
     -
   * - DAC buffer output less ladder at code 1 / output at code 0
     - 0.170 / 0.616
     - 0.148 / 0.624
     - 0.174 / 0.820
     - mV

Calibration
-----------

.. image:: calibration.png

The upper trace is outn - outp during a calibration at +20 % imbalance at the typical corner, from the sign-off run's calibration bench. The lower trace is the step of each frame, half of 2 V_hi - V_lo1 - V_lo2, which the search drives towards zero; done rises at the dashed line, and 1 g is applied about 110 us later. The plot is written by scripts/plot_calibration.py from that run's calib.txt.

Limitations
-----------

The amplifier loses its operating point about 12 ms after the reset opens, because the input pair's gate leakage charges the summing nodes through the feedback resistor. A calibration right after the power-on reset is unaffected. At fast_hot the residual at ±20 % reaches about ±600 aF, because the sampler passes part of the output baseline to the comparator. The design notes describe both.
