Wenlock-trim datasheet
======================

Wenlock-trim reads a differential capacitive accelerometer of 144.96 fF per side at a 25 kHz excitation. When you raise en, it nulls the sensor's static imbalance of up to ±29 fF within 16 excitation periods, and from then on outn - outp steps by vref/Cf, about 26 uV, for every aF of C+ - C- at each excitation edge (row cv_gain). The channel holds its trim after calibration, and the comparator is powered down. You can recalibrate at any time by dropping and raising en.

The channel contains a fully differential charge amplifier with its common-mode feedback and an input common-mode servo, a two-sample sampler and a clocked comparator, two 5-bit R-2R trim DACs with unity-gain buffers, and switched trim capacitors on each summing node. The SAR controller trim_ctrl, in SystemVerilog, runs the search. A real-number model of the channel is available for chip simulations.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 °C
     - 27 °C
     - 70 °C
   * - Reference vref, also the excitation amplitude
     -
     - 0.5 V
     -
   * - Reference current into ibias
     -
     - 1 uA
     -
   * - Clock clk
     -
     - 400 kHz
     -
   * - Sensor capacitance C0 per side
     -
     - 144.96 fF
     -
   * - Sensor imbalance (C+ - C-)/C0
     - -0.2
     -
     - +0.2

Pins
----

The channel's pins are listed first, then the controller's own.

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
     - excitation phase, high while the rotor is at vref, changing on falling edges of clk
   * - rst_n
     - in
     - logic
     - low for at least 20 us after the supply is up
   * - sp, sn
     - inout
     - analog
     - summing nodes, to the stators (C+ on sp)
   * - outp, outn
     - out
     - analog
     - charge-amplifier outputs, at their common mode vcm at rest, ±0.2 V each
   * - cmp
     - out
     - logic
     - comparator decision, 1 when C+ > C- net of the trim
   * - coarse[4:0], fine[4:0], half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, amp_rst, strobe, cmp_en
     - in
     - logic
     - from trim_ctrl
   * - clk
     - in (trim_ctrl)
     - logic
     - 400 kHz, 16 periods a modulation period
   * - en
     - in (trim_ctrl)
     - logic
     - rising edge starts a calibration, low returns to idle
   * - pol
     - out (trim_ctrl)
     - logic
     - trim side, 1 puts the trim on sn
   * - done, fault
     - out (trim_ctrl)
     - logic
     - calibration finished, excitation stopped during a search

Using the channel
-----------------

Ramp the supply with rst_n low and keep it low for at least 20 us after the supply is up. The reset closes the feedback capacitors' switches, so the summing nodes start at the amplifier's common mode. Start the excitation and mod, and raise en once the amplifier has settled (row startup, 100 us). The controller synchronises en in two flip-flops and starts at the next frame.

A calibration takes a polarity decision and ten comparisons, five coarse and five fine, one a modulation period. done rises within 16 periods of en (row trim_time) and stays high. The comparator is then powered down, the sampler rests in reset, and the trim plates keep moving with mod on the chosen side. The residual offset, read at R4 and R11 as the sampler reads it and referred to the sensor, is within half a fine step (C2/64, about 36 aF) plus the comparator's offset and the decision noise. If mod shows no edge for 32 clock periods during a search, the controller stops, holds the codes of its last whole frame and raises fault. Drop en to clear the codes and fault, and raise it again to recalibrate.

Timing
------

A frame is one modulation period of 16 clocks. Rk is the k-th rising edge of clk after mod rises, at 1.25 + 2.5·k us.

.. list-table::
   :header-rows: 1

   * - Edge
     - Time after mod rises
     - Event
   * - R4
     - 11.25 us
     - cds_rst falls, which takes the high sample
   * - mod falls
     - 20 us
     - the trim plates return to vss
   * - R11
     - 28.75 us
     - strobe rises, the comparator decides on the low level
   * - R12
     - 31.25 us
     - cmp is registered and the codes change while the plates sit at vss, cds_rst and amp_rst rise
   * - R13
     - 33.75 us
     - strobe and amp_rst fall, the feedback capacitors' reset opens for the next frame
   * - mod rises
     - 40 us
     - the sensor charge and the trim charge arrive together

amp_rst closes the feedback capacitors' reset from R12 to R13 in every frame from the first R12 after en, and keeps doing so after done, so that the channel stays in the state that the search trimmed.

Characteristics
---------------

Each row below gives, at each corner, its least, typical and greatest figure over the runs at that corner (imbalances, codes and mismatch seeds). The typical figure is the median of the runs without mismatch, or the row's statistic. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and fast_hot (ff, 1.32 V, 70 °C, bcs passives). In the channel's rows the comparator is its extracted layout and every other block its schematic with estimated wire loads, which the From column calls schematic. Command bench marks the project's scripted benches (the model's block runs, the logic testbench and the flow), model against transistors the model's agreement row, and layout the comparator's own configuration. The noise figures are estimates from .noise, because transient runs are noiseless. A row without a figure gives the reason instead.

.. results: written by scripts/results.py from the spec/values.csv of the .ci/run on a fresh clone of commit 07e9990 with an empty HOME on 2026-12-22, 20 min 0 s on 8 cores, which ended SIGNOFF OPEN for wenlock and SIGNOFF PASS for comparator

Figures of the .ci/run on a fresh clone of commit 07e9990 with an empty HOME on 2026-12-22, 20 min 0 s on 8 cores, which ended SIGNOFF OPEN for wenlock and SIGNOFF PASS for comparator.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - residual offset after calibration, referred to the sensor (wenlock: trim_tt)
     - tt
     - -35.18
     - -16.30 (3 runs)
     - 16.35
     - aF
     - -150 to 150 aF
     - schematic
   * - modulation periods from enable to done (wenlock: trim_time_tt)
     - tt
     - 11.84
     - 11.84 (3 runs)
     - 11.84
     - periods
     - ≤ 16 periods
     - schematic
   * - residual offset after calibration, referred to the sensor (wenlock: trim)
     - tt
     - -35.18
     - -16.30 (3 runs)
     - 16.35
     - aF
     - -150 to 150 aF
     - schematic
   * - 
     - slow_cold
     - -32.00
     - 31.78 (3 runs)
     - 39.69
     - aF
     - -150 to 150 aF
     - schematic
   * - 
     - fast_hot
     - -30.26
     - -9.723 (3 runs)
     - 9.905
     - aF
     - -150 to 150 aF
     - schematic
   * - modulation periods from enable to done (wenlock: trim_time)
     - tt
     - 11.84
     - 11.84 (3 runs)
     - 11.84
     - periods
     - ≤ 16 periods
     - schematic
   * - 
     - slow_cold
     - 11.84
     - 11.84 (3 runs)
     - 11.84
     - periods
     - ≤ 16 periods
     - schematic
   * - 
     - fast_hot
     - 11.84
     - 11.84 (3 runs)
     - 11.84
     - periods
     - ≤ 16 periods
     - schematic
   * - worst residual offset over fixed mismatch seeds, with the extracted comparator (wenlock: trim_mismatch)
     - tt
     - -176.6
     - -48.39 (24 runs)
     - 122.2
     - aF
     - -500 to 500 aF
     - schematic
   * - input offset sigma of the extracted comparator (wenlock: comparator_offset)
     - tt
     - 
     - sigma 1.938
     - 
     - mV
     - ≤ 3 mV
     - command bench
   * - C/V gain after trim (wenlock: cv_gain)
     - tt
     - 25.84
     - 25.84
     - 25.84
     - uV/aF
     - 20 to 32 uV/aF
     - schematic
   * - 
     - slow_cold
     - 23.60
     - 23.60
     - 23.60
     - uV/aF
     - 20 to 32 uV/aF
     - schematic
   * - 
     - fast_hot
     - 28.49
     - 28.49
     - 28.49
     - uV/aF
     - 20 to 32 uV/aF
     - schematic
   * - charge-amplifier loop, loaded by the comparator and trim network (wenlock: cv_phase_margin)
     - 
     - 
     - 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity)
     - 
     - degrees
     - ≥ 60 degrees
     - no figure
   * - common-mode feedback loop of the charge amplifier (wenlock: cmfb_phase_margin)
     - 
     - 
     - 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity)
     - 
     - degrees
     - ≥ 45 degrees
     - no figure
   * - DAC buffer in unity gain, driving its trim plates (wenlock: buffer_phase_margin)
     - tt
     - 89.53
     - 89.53
     - 89.53
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - slow_cold
     - 105.1
     - 105.1
     - 105.1
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - fast_hot
     - 74.53
     - 74.53
     - 74.53
     - degrees
     - ≥ 45 degrees
     - schematic
   * - power-on settling of the summing nodes and output common mode, from a supply ramp with rst_n low for 20 us (wenlock: startup)
     - tt
     - 70.71
     - 70.71
     - 70.71
     - us
     - ≤ 100 us
     - schematic
   * - 
     - slow_cold
     - 13.28
     - 13.28
     - 13.28
     - us
     - ≤ 100 us
     - schematic
   * - 
     - fast_hot
     - 212.4
     - 212.4
     - 212.4
     - us
     - ≤ 100 us
     - schematic
   * - input-referred noise at 25 kHz, estimated from .noise (wenlock: noise)
     - tt
     - 0.0695
     - 0.0695
     - 0.0695
     - aF/rtHz
     - ≤ 0.06 aF/rtHz
     - schematic
   * - power after calibration (wenlock: power)
     - tt
     - 14.01
     - 15.03 (3 runs)
     - 15.03
     - uW
     - ≤ 45 uW
     - schematic
   * - supply current after calibration (wenlock: supply_current)
     - tt
     - 12.91
     - 14.88 (3 runs)
     - 14.88
     - uA
     - ≤ 15 uA
     - schematic
   * - residual offset of the real-number model against the transistors (wenlock: model_agreement)
     - tt
     - 10.13
     - 10.13
     - 10.13
     - aF
     - ≤ 100 aF
     - model against transistors
   * - 
     - slow_cold
     - 78.55
     - 78.55
     - 78.55
     - aF
     - ≤ 100 aF
     - model against transistors
   * - 
     - fast_hot
     - 5.184
     - 5.184
     - 5.184
     - aF
     - ≤ 100 aF
     - model against transistors
   * - self-checking controller bench around the model (wenlock: logic_bench)
     - tt
     - 0
     - 0
     - 0
     - failures
     - ≤ 0 failures
     - command bench
   * - controller outputs unknown after reset, in Icarus (wenlock: logic_reset)
     - tt
     - 0
     - 0
     - 0
     - outputs
     - ≤ 0 outputs
     - command bench
   * - routing and DRC violations of the controller's stock OpenROAD flow (wenlock: flow_route)
     - tt
     - 0
     - 0
     - 0
     - violations
     - ≤ 0 violations
     - command bench
   * - worst setup slack at the slow and fast corners with a 5% derate (wenlock: flow_setup)
     - tt
     - 1247
     - 1247
     - 1247
     - ns
     - ≥ 0 ns
     - command bench
   * - worst hold slack at the slow and fast corners with a 5% derate (wenlock: flow_hold)
     - tt
     - 0.1165
     - 0.1165
     - 0.1165
     - ns
     - ≥ 0 ns
     - command bench
   * - two-sample gain C/(C + Cp) of the sampler, (fa - fb) over V_hi - V_lo of outn - outp; above 1 the measurement is wrong (wenlock: cds_gain)
     - tt
     - 0.9184
     - 0.9184
     - 0.9184
     - 
     - 0.9 to 1
     - schematic
   * - 
     - slow_cold
     - 0.9260
     - 0.9260
     - 0.9260
     - 
     - 0.9 to 1
     - schematic
   * - 
     - fast_hot
     - 0.9084
     - 0.9084
     - 0.9084
     - 
     - 0.9 to 1
     - schematic
   * - wrong decisions of sampler and comparator at steps of +-0.1 V and +-0.76 V, and at +0.1 V right after -0.76 V (wenlock: cds_sign)
     - tt
     - 0
     - 0
     - 0
     - decisions
     - ≤ 0 decisions
     - schematic
   * - 
     - slow_cold
     - 0
     - 0
     - 0
     - decisions
     - ≤ 0 decisions
     - schematic
   * - 
     - fast_hot
     - 0
     - 0
     - 0
     - decisions
     - ≤ 0 decisions
     - schematic
   * - share of a constant differential level on the outputs that reaches the comparator, between two frames with the same drift; 4 % of 100 mV is one fine step (wenlock: cds_baseline)
     - tt
     - 0
     - 0
     - 0
     - 
     - ≤ 0.04
     - schematic
   * - 
     - slow_cold
     - 2.8e-16
     - 2.8e-16
     - 2.8e-16
     - 
     - ≤ 0.04
     - schematic
   * - 
     - fast_hot
     - 5e-07
     - 5e-07
     - 5e-07
     - 
     - ≤ 0.04
     - schematic
   * - feedback time constant Rf Cf after reset, from the relaxation of a charge step (wenlock: pseudo_res_tau)
     - tt
     - 32.84
     - 32.84
     - 32.84
     - ms
     - ≥ 1 ms
     - schematic
   * - 
     - slow_cold
     - 48.50
     - 48.50
     - 48.50
     - ms
     - ≥ 1 ms
     - schematic
   * - 
     - fast_hot
     - 1.387
     - 1.387
     - 1.387
     - ms
     - ≥ 1 ms
     - schematic
   * - rms noise of one two-sample decision, estimated from .noise with kT/C of both sampling capacitors, referred to the sensor (wenlock: decision_noise)
     - 
     - 
     - 2 of 3 runs gave no value: at fast_hot, no line 'decision_noise_af = number' was printed (only: sum_error_mv, out_dm_mv)
     - 
     - aF
     - ≤ 15 aF
     - no figure
   * - residual at small imbalances and just above a coarse threshold (wenlock: trim_small)
     - tt
     - -23.40
     - -4.714 (3 runs)
     - 23.54
     - aF
     - -150 to 150 aF
     - schematic
   * - 
     - slow_cold
     - -39.32
     - -12.92 (3 runs)
     - 39.39
     - aF
     - -150 to 150 aF
     - schematic
   * - 
     - fast_hot
     - -37.07
     - -27.93 (3 runs)
     - -8.653
     - aF
     - -150 to 150 aF
     - schematic
   * - residual with the power-on reset released in the high excitation phase (wenlock: trim_reset_high)
     - fast_hot
     - -9.970
     - 0.0160 (2 runs)
     - 10.00
     - aF
     - -150 to 150 aF
     - schematic
   * - residual offset after calibration with fast transistors at 0 C, at both ends of the supply (wenlock: trim_fast_cold)
     - fast_hot
     - -9.515
     - 0.0226 (4 runs)
     - 9.376
     - aF
     - -150 to 150 aF
     - schematic
   * - DAC buffer output less its ladder voltage at the lowest codes in use and at full scale, coarse (fine = 0) and fine range with its half step (fine = 1) (wenlock: buffer_error)
     - tt
     - -0.2940
     - -0.2356 (6 runs)
     - -0.2023
     - mV
     - -1 to 1 mV
     - schematic
   * - 
     - slow_cold
     - -0.0438
     - -0.0044 (6 runs)
     - 0.0187
     - mV
     - -1 to 1 mV
     - schematic
   * - 
     - fast_hot
     - -0.6751
     - -0.5883 (6 runs)
     - -0.5361
     - mV
     - -1 to 1 mV
     - schematic
   * - fine DAC buffer output less its ladder voltage at the half step alone, 7.8 mV, the lowest level that a fine plate carries (wenlock: buffer_error_half)
     - tt
     - -0.1594
     - -0.1594
     - -0.1594
     - mV
     - -1 to 1 mV
     - schematic
   * - 
     - slow_cold
     - 0.0497
     - 0.0497
     - 0.0497
     - mV
     - -1 to 1 mV
     - schematic
   * - 
     - fast_hot
     - -0.4681
     - -0.4681
     - -0.4681
     - mV
     - -1 to 1 mV
     - schematic
   * - DAC buffer output at code 0, both ranges (wenlock: buffer_floor)
     - tt
     - -0.1594
     - 0.2187 (2 runs)
     - 0.5968
     - mV
     - ≤ 5 mV
     - schematic
   * - 
     - slow_cold
     - 0.0497
     - 0.4382 (2 runs)
     - 0.8266
     - mV
     - ≤ 5 mV
     - schematic
   * - 
     - fast_hot
     - -0.4681
     - 0.0316 (2 runs)
     - 0.5313
     - mV
     - ≤ 5 mV
     - schematic
   * - least drain-source voltage above saturation over the buffer's devices at full scale, both ranges (wenlock: buffer_headroom)
     - tt
     - 28.92
     - 28.93 (2 runs)
     - 28.93
     - mV
     - ≥ 0 mV
     - schematic
   * - 
     - slow_cold
     - 35.68
     - 35.70 (2 runs)
     - 35.72
     - mV
     - ≥ 0 mV
     - schematic
   * - 
     - fast_hot
     - 15.02
     - 15.03 (2 runs)
     - 15.03
     - mV
     - ≥ 0 mV
     - schematic
   * - DAC buffer in unity gain at the lowest coarse code, each range with its own plate (wenlock: buffer_phase_margin_low)
     - tt
     - 87.86
     - 87.98 (2 runs)
     - 88.11
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - slow_cold
     - 92.11
     - 93.61 (2 runs)
     - 95.10
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - fast_hot
     - 82.90
     - 83.88 (2 runs)
     - 84.86
     - degrees
     - ≥ 45 degrees
     - schematic
   * - fine DAC buffer in unity gain at full scale, driving its own C2 plate (wenlock: buffer_phase_margin_fine)
     - tt
     - 90.66
     - 90.66
     - 90.66
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - slow_cold
     - 106.3
     - 106.3
     - 106.3
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - fast_hot
     - 75.62
     - 75.62
     - 75.62
     - degrees
     - ≥ 45 degrees
     - schematic
   * - follower that sets the sampler's reference vcmc, loaded by the sampler with its reset closed (wenlock: vcmc_phase_margin)
     - tt
     - 88.94
     - 88.94
     - 88.94
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - slow_cold
     - 89.37
     - 89.37
     - 89.37
     - degrees
     - ≥ 45 degrees
     - schematic
   * - 
     - fast_hot
     - 88.80
     - 88.80
     - 88.80
     - degrees
     - ≥ 45 degrees
     - schematic
   * - drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, excitation running; 3 mV moves the input pair's gate leakage by under 4 % (wenlock: hold_sum_cm)
     - tt
     - 0.0005
     - 0.0031 (8 runs)
     - 0.0044
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens (wenlock: hold_sum_dm)
     - tt
     - -7e-05
     - 9.3e-06 (8 runs)
     - 0.0001
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of the outputs' common mode from 1 ms to 50 ms after the reset opens (wenlock: hold_out_cm)
     - tt
     - -0.0004
     - -0.0002 (8 runs)
     - -0.0001
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of outn - outp from 1 ms to 50 ms after the reset opens; 5 mV is 2.5 % of the 0.2 V swing a side and the differential leakage that Rf carries (wenlock: hold_out_dm)
     - tt
     - -0.0348
     - -0.0116 (8 runs)
     - 0.0462
     - mV
     - -5 to 5 mV
     - schematic
   * - drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch (wenlock: hold_corners_sum_cm)
     - tt
     - 0.0024
     - 0.0024
     - 0.0024
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - slow_cold
     - 0.0004
     - 0.0004
     - 0.0004
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - fast_hot
     - 0.0013
     - 0.0013
     - 0.0013
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens, at every corner without mismatch (wenlock: hold_corners_sum_dm)
     - tt
     - 8.4e-06
     - 8.4e-06
     - 8.4e-06
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - slow_cold
     - 1.9e-06
     - 1.9e-06
     - 1.9e-06
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - fast_hot
     - -5.7e-06
     - -5.7e-06
     - -5.7e-06
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of the outputs' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch (wenlock: hold_corners_out_cm)
     - tt
     - 0
     - 0
     - 0
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - slow_cold
     - -0.0001
     - -0.0001
     - -0.0001
     - mV
     - -3 to 3 mV
     - schematic
   * - 
     - fast_hot
     - 0
     - 0
     - 0
     - mV
     - -3 to 3 mV
     - schematic
   * - drift of outn - outp from 1 ms to 50 ms after the reset opens, at every corner without mismatch (wenlock: hold_corners_out_dm)
     - tt
     - -0.0022
     - -0.0022
     - -0.0022
     - mV
     - -5 to 5 mV
     - schematic
   * - 
     - slow_cold
     - 4.2e-06
     - 4.2e-06
     - 4.2e-06
     - mV
     - -5 to 5 mV
     - schematic
   * - 
     - fast_hot
     - -0.0229
     - -0.0229
     - -0.0229
     - mV
     - -5 to 5 mV
     - schematic
   * - input common-mode servo loop, operating point from a power-up through the reset (wenlock: icmfb_phase_margin)
     - 
     - 
     - 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity)
     - 
     - degrees
     - ≥ 45 degrees
     - no figure
   * - power-on settling with the servo's target 10 mV either side of the CMFB's, and with mismatch (wenlock: startup_targets)
     - tt
     - 13.41
     - 63.25 (16 runs)
     - 611.3
     - us
     - ≤ 100 us
     - schematic
   * - summing nodes' common mode 100 us after power-on less its settled level, servo target at vcm and 10 mV either side; the sinks must not pull charge from the summing nodes when the reset opens (wenlock: startup_sum_cm)
     - tt
     - -25.30
     - -9.995 (24 runs)
     - 1.784
     - mV
     - -5 to 5 mV
     - schematic
   * - settled summing-node common mode less the output common mode; 30 mV puts 7.5 mV across each of the four Rf stages, which lowers Rf by under 3 % (wenlock: servo_offset)
     - tt
     - 11.70
     - 11.70
     - 11.70
     - mV
     - -30 to 30 mV
     - schematic
   * - 
     - slow_cold
     - -1.524
     - -1.524
     - -1.524
     - mV
     - -30 to 30 mV
     - schematic
   * - 
     - fast_hot
     - 35.95
     - 35.95
     - 35.95
     - mV
     - -30 to 30 mV
     - schematic
   * - fine trim step from the plate charge of fine code 31 through the charge amplifier; half of it must stay within the 40 aF of fine quantization in the residual budget (wenlock: model_fine_step)
     - tt
     - 72.25
     - 72.25
     - 72.25
     - aF
     - ≤ 80 aF
     - schematic
   * - 
     - slow_cold
     - 78.90
     - 78.90
     - 78.90
     - aF
     - ≤ 80 aF
     - schematic
   * - 
     - fast_hot
     - 65.51
     - 65.51
     - 65.51
     - aF
     - ≤ 80 aF
     - schematic
   * - fine trim step from the plate charge of fine code 31 through the charge amplifier, in a short run of the channel with a gain frame on each side of fine code 31 and the half step; half of it must stay within the 40 aF of fine quantization in the residual budget (wenlock: fine_step)
     - tt
     - 72.28
     - 72.28
     - 72.28
     - aF
     - ≤ 80 aF
     - schematic
   * - 
     - slow_cold
     - 78.90
     - 78.90
     - 78.90
     - aF
     - ≤ 80 aF
     - schematic
   * - 
     - fast_hot
     - 65.49
     - 65.49
     - 65.49
     - aF
     - ≤ 80 aF
     - schematic
   * - fine code 31 with its half step over one coarse step; the coarse search leaves the target up to 1.53 steps above its result (wenlock: model_fine_span)
     - tt
     - 1.967
     - 1.967
     - 1.967
     - coarse steps
     - ≥ 1.53 coarse steps
     - schematic
   * - 
     - slow_cold
     - 1.968
     - 1.968
     - 1.968
     - coarse steps
     - ≥ 1.53 coarse steps
     - schematic
   * - 
     - fast_hot
     - 1.970
     - 1.970
     - 1.970
     - coarse steps
     - ≥ 1.53 coarse steps
     - schematic
   * - largest departure of a fine code's trim from the line through codes 0 and 31; a quarter of a fine step is the residual budget's fine nonlinearity (wenlock: model_fine_inl)
     - tt
     - 1.807
     - 1.807
     - 1.807
     - aF
     - ≤ 18 aF
     - schematic
   * - 
     - slow_cold
     - 4.674
     - 4.674
     - 4.674
     - aF
     - ≤ 18 aF
     - schematic
   * - 
     - fast_hot
     - 2.059
     - 2.059
     - 2.059
     - aF
     - ≤ 18 aF
     - schematic
   * - trim of coarse code 31, against the specification's coarse range of 31 fF (wenlock: model_coarse_range)
     - tt
     - 35842
     - 35842
     - 35842
     - aF
     - ≥ 31000 aF
     - schematic
   * - 
     - slow_cold
     - 39134
     - 39134
     - 39134
     - aF
     - ≥ 31000 aF
     - schematic
   * - 
     - fast_hot
     - 32495
     - 32495
     - 32495
     - aF
     - ≥ 31000 aF
     - schematic
   * - controller's directed test: search, enable at every phase, every event at its own edge, Cf reset in every frame from arming on, enable dropped twice, reset mid-search, mod stopped while arming and running, half-step rules (wenlock: ctrl_directed)
     - tt
     - 0
     - 0
     - 0
     - failures
     - ≤ 0 failures
     - command bench
   * - latches in the controller's synthesised netlist (wenlock: flow_latches)
     - tt
     - 0
     - 0
     - 0
     - latches
     - ≤ 0 latches
     - command bench
   * - ports of the controller's synthesised and final netlists that differ from the RTL's in name, direction or width (wenlock: flow_ports)
     - tt
     - 0
     - 0
     - 0
     - ports
     - ≤ 0 ports
     - command bench
   * - density and coverage rules of the kit's DRC on the controller's routed block, which route_violations leaves out (wenlock: flow_density)
     - tt
     - 15.00
     - 15.00
     - 15.00
     - violations
     - ≤ 0 violations
     - command bench
   * - standard-cell area of the routed controller, without fill, recorded (wenlock: flow_area)
     - tt
     - 4541
     - 4541
     - 4541
     - um2
     - none
     - command bench
   * - standard cells of the routed controller, without fill, recorded (wenlock: flow_cells)
     - tt
     - 328.0
     - 328.0
     - 328.0
     - cells
     - none
     - command bench
   * - slew, capacitance and fanout violations of the controller's routed block, worst of the slow and fast corners (wenlock: flow_electrical)
     - tt
     - 0
     - 0
     - 0
     - violations
     - ≤ 0 violations
     - command bench
   * - input offset sigma of the extracted comparator (comparator: comparator_offset_extracted)
     - tt
     - 
     - sigma 1.938
     - 
     - mV
     - ≤ 3 mV
     - layout

.. end of results

Calibration
-----------

.. image:: calibration.png

The upper trace is outn - outp during a calibration at +20 % imbalance at the typical corner, in which the Cf reset returns the outputs to their reset level in every frame. The lower trace is the step of each frame, V_hi - V_lo at R4 and R11, which the search drives towards zero. done rises at the dashed line, 473.75 us after en, and 1 g is applied 157.5 us after done, once the third and fourth frames after done have given the residual. The plot is drawn by scripts/plot_calibration.py from the calib.txt of that calibration in the run named under Characteristics.

Residual against imbalance
--------------------------

.. image:: residual_sweep.png

The real-number model was run over 10,000 imbalances across ±0.2 at tt, each with its own noise seed and a comparator offset drawn from the comparator's offset sigma in the run named under Characteristics, and that run's transistor calibrations at tt are drawn over it. The spread is mostly the comparator's offset, so the sweep bears on the row trim_mismatch more than on trim. The plot is drawn by scripts/plot_sweep.py from the table that ``make sweep`` writes with that run's spec/values.csv.

Noise
-----

.. image:: noise.png

The plot shows the noise density of outn - outp at tt from .noise, with the part of each of the largest blocks. At 25 kHz the input pair's flicker, thermal and gate-current shot noise and the servo's sinks make most of it. The plot is drawn by scripts/plot_noise.py from the noise run at tt of the run named under Characteristics.

Loop gain
---------

.. image:: loop_gain.png

The charge amplifier's loop gain and phase at tt, with the loop broken at the feedback network and loaded by the sampler, the comparator and the trim network. The plot is drawn by scripts/plot_loop.py from the loop_cv run at tt of the run named under Characteristics.

Real-number model
-----------------

model/wenlock_channel.sv is an event-driven SystemVerilog model of the channel with the same ports in the same order, for chip simulations. Analog ports are reals (volts, amperes, and the sensor's two capacitances in farads on sp and sn), and logic ports stay logic. You give it a parameter file with ``+params=PATH`` and a noise seed with ``+seed=N``, or ``+noiseless``. The model stops with a fatal error when the file or any parameter that the run needs is missing.

The model bench writes the parameter file of a corner from block runs of the transistors at that corner: the charge amplifier's gain and droop, each trim code's plate charge, the sampler's gain and offset, and the comparator's offset at the sampler's common mode. That file serves noiseless runs; `model/write_params.py --noise` adds the decision noise from the noise bench's log of the same corner, where that bench has an operating point. tests/cases/model_tt.params is the file of tt, with the decision noise of tt. The row model_agreement compares the model's residual with three transistor calibrations at each corner, and model/README.md gives the equations and every parameter.

Controller
----------

trim_ctrl is synthesised and routed with the kit's stock OpenROAD flow on sg13g2_stdcell by ``make flow``. The rows flow_route, flow_setup, flow_hold, flow_area and flow_cells in the characteristics give its routed result at the slow and fast corners with a 5 % derate. The controller has a self-checking testbench around the real-number model (row logic_bench) and a reset test in Icarus (row logic_reset).

Comparator layout
-----------------

.. image:: comparator_layout.png

The comparator is drawn in Magic as a common-centroid array with dummies and guard rings. It passes the kit's DRC and LVS in its own configuration, and every bench of the channel simulates its extracted netlist.

Limitations
-----------

Every row that the sign-off's pending list holds is not met yet, and the README's results table gives each with its figure. With a large trim on one side, outn - outp is not flat within a half period, because the input servo follows the trim's common-mode charge within each frame and the sensor's imbalance turns that into a differential step. A read at other instants than R4 and R11 therefore sees a larger offset, several hundred aF with fast transistors at 0 °C. The charge-amplifier outputs swing less above their common mode than below it before the telescopic input stage leaves saturation, and the upward swing has not been characterised at every corner yet.
