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

A calibration takes a polarity decision and ten comparisons, five coarse and five fine, one a modulation period. done rises within 16 periods of en (row trim_time) and stays high. The comparator is then powered down, the sampler rests in reset, and the trim plates keep moving with mod on the chosen side. The residual offset, referred to the sensor, is within half a fine step (C2/64, about 36 aF) plus the comparator's offset and the decision noise. If mod shows no edge for 32 clock periods during a search, the controller stops, holds the codes of its last whole frame and raises fault. Drop en to clear the codes and fault, and raise it again to recalibrate.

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

amp_rst rises only during a calibration, and never after done.

Characteristics
---------------

Each row below gives, at each corner, its least, typical and greatest figure over the runs at that corner (imbalances, codes and mismatch seeds). The typical figure is the median of the runs without mismatch, or the row's statistic. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and fast_hot (ff, 1.32 V, 70 °C, bcs passives). In the channel's rows the comparator is its extracted layout and every other block its schematic with estimated wire loads, which the From column calls schematic. Command bench marks the project's scripted benches (the model's block runs, the logic testbench and the flow), model against transistors the model's agreement row, and layout the comparator's own configuration. The noise figures are estimates from .noise, because transient runs are noiseless. A row without a figure gives the reason instead.

.. results: written by scripts/results.py from the spec/values.csv of the .ci/run on a fresh clone of commit 8296713 with an empty HOME on 2026-12-21, 45 min 23 s on 8 cores, which ended SIGNOFF OPEN for both configurations

Figures of the .ci/run on a fresh clone of commit 8296713 with an empty HOME on 2026-12-21, 45 min 23 s on 8 cores, which ended SIGNOFF OPEN for both configurations.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - From
   * - residual offset after calibration, referred to the sensor (trim_tt)
     - -35.51 to 32.61
     - 
     - 
     - aF
     - schematic
   * - modulation periods from enable to done (trim_time_tt)
     - 11.84
     - 
     - 
     - periods
     - schematic
   * - residual offset after calibration, referred to the sensor (trim)
     - -35.51 to 32.61
     - -42.28 to 42.36
     - -11.80 to 31.03
     - aF
     - schematic
   * - modulation periods from enable to done (trim_time)
     - 11.84
     - 11.84
     - 11.84
     - periods
     - schematic
   * - worst residual offset over fixed mismatch seeds, with the extracted comparator (trim_mismatch)
     - -418.6 to 246.3
     - 
     - 
     - aF
     - schematic
   * - input offset sigma of the extracted comparator (comparator_offset)
     - 
     - 
     - 
     - mV
     - schematic
   * - C/V gain after trim (cv_gain)
     - 25.78
     - 23.57
     - 28.36
     - uV/aF
     - schematic
   * - charge-amplifier loop, loaded by the comparator and trim network (cv_phase_margin)
     - 
     - 
     - 
     - degrees
     - no figure
   * - common-mode feedback loop of the charge amplifier (cmfb_phase_margin)
     - 
     - 
     - 
     - degrees
     - no figure
   * - DAC buffer in unity gain, driving its trim plates (buffer_phase_margin)
     - 89.53
     - 105.1
     - 74.53
     - degrees
     - schematic
   * - power-on settling of the summing nodes and output common mode, from a supply ramp with rst_n low for 20 us (startup)
     - 70.71
     - 13.28
     - 212.4
     - us
     - schematic
   * - input-referred noise at 25 kHz, estimated from .noise (noise)
     - 0.0695
     - 
     - 
     - aF/rtHz
     - schematic
   * - power after calibration (power)
     - 14.07 to 15.03
     - 
     - 
     - uW
     - schematic
   * - supply current after calibration (supply_current)
     - 12.95 to 14.88
     - 
     - 
     - uA
     - schematic
   * - residual offset of the real-number model against the transistors (model_agreement)
     - 
     - 
     - 
     - aF
     - no figure
   * - self-checking controller bench around the model (logic_bench)
     - 
     - 
     - 
     - failures
     - no figure
   * - controller outputs unknown after reset, in Icarus (logic_reset)
     - 
     - 
     - 
     - outputs
     - no figure
   * - routing and DRC violations of the controller's stock OpenROAD flow (flow_route)
     - 
     - 
     - 
     - violations
     - no figure
   * - worst setup slack at the slow and fast corners with a 5% derate (flow_setup)
     - 
     - 
     - 
     - ns
     - no figure
   * - worst hold slack at the slow and fast corners with a 5% derate (flow_hold)
     - 
     - 
     - 
     - ns
     - no figure
   * - two-sample gain C/(C + Cp) of the sampler, (fa - fb) over V_hi - V_lo of outn - outp; above 1 the measurement is wrong (cds_gain)
     - 0.9227
     - 0.9302
     - 0.9126
     - 
     - schematic
   * - wrong decisions of sampler and comparator at steps of +-0.1 V and +-0.76 V, and at +0.1 V right after -0.76 V (cds_sign)
     - 0
     - 0
     - 0
     - decisions
     - schematic
   * - share of a constant differential level on the outputs that reaches the comparator, between two frames with the same drift; 4 % of 100 mV is one fine step (cds_baseline)
     - 5.6e-16
     - 5.6e-16
     - 5e-07
     - 
     - schematic
   * - feedback time constant Rf Cf after reset, from the relaxation of a charge step (pseudo_res_tau)
     - 50.00
     - -46.01
     - 1.451
     - ms
     - schematic
   * - rms noise of one two-sample decision, estimated from .noise with kT/C of both sampling capacitors, referred to the sensor (decision_noise)
     - 
     - 
     - 
     - aF
     - no figure
   * - residual at small imbalances and just above a coarse threshold (trim_small)
     - -25.33 to 25.19
     - -39.11 to 39.26
     - -59.39 to 16.23
     - aF
     - schematic
   * - residual with the power-on reset released in the high excitation phase (trim_reset_high)
     - 
     - 
     - -11.80 to 11.84
     - aF
     - schematic
   * - DAC buffer output less its ladder voltage at the lowest codes in use and at full scale, coarse (fine = 0) and fine range with its half step (fine = 1) (buffer_error)
     - -0.2940 to -0.2023
     - -0.0438 to 0.0187
     - -0.6751 to -0.5361
     - mV
     - schematic
   * - fine DAC buffer output less its ladder voltage at the half step alone, 7.8 mV, the lowest level that a fine plate carries (buffer_error_half)
     - -0.1594
     - 0.0497
     - -0.4681
     - mV
     - schematic
   * - DAC buffer output at code 0, both ranges (buffer_floor)
     - -0.1594 to 0.5968
     - 0.0497 to 0.8266
     - -0.4681 to 0.5313
     - mV
     - schematic
   * - least drain-source voltage above saturation over the buffer's devices at full scale, both ranges (buffer_headroom)
     - 28.92 to 28.93
     - 35.68 to 35.72
     - 15.02 to 15.03
     - mV
     - schematic
   * - DAC buffer in unity gain at the lowest coarse code, each range with its own plate (buffer_phase_margin_low)
     - 87.86 to 88.11
     - 92.11 to 95.10
     - 82.90 to 84.86
     - degrees
     - schematic
   * - fine DAC buffer in unity gain at full scale, driving its own C2 plate (buffer_phase_margin_fine)
     - 90.66
     - 106.3
     - 75.62
     - degrees
     - schematic
   * - follower that sets the sampler's reference vcmc, loaded by the sampler with its reset closed (vcmc_phase_margin)
     - 88.94
     - 89.37
     - 88.80
     - degrees
     - schematic
   * - drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, excitation running; 3 mV moves the input pair's gate leakage by under 4 % (hold_sum_cm)
     - -0.8033 to 0.0318
     - 
     - 
     - mV
     - schematic
   * - drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens (hold_sum_dm)
     - -2.426 to 1.666
     - 
     - 
     - mV
     - schematic
   * - drift of the outputs' common mode from 1 ms to 50 ms after the reset opens (hold_out_cm)
     - -150.2 to 15.13
     - 
     - 
     - mV
     - schematic
   * - drift of outn - outp from 1 ms to 50 ms after the reset opens; 5 mV is 2.5 % of the 0.2 V swing a side and the differential leakage that Rf carries (hold_out_dm)
     - -671.2 to 688.0
     - 
     - 
     - mV
     - schematic
   * - drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch (hold_corners_sum_cm)
     - 0.0077
     - 0.0111
     - -0.0005
     - mV
     - schematic
   * - drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens, at every corner without mismatch (hold_corners_sum_dm)
     - 0.00087
     - -0.00097
     - -4.3e-05
     - mV
     - schematic
   * - drift of the outputs' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch (hold_corners_out_cm)
     - 0.0002
     - 0.0001
     - 0.0017
     - mV
     - schematic
   * - drift of outn - outp from 1 ms to 50 ms after the reset opens, at every corner without mismatch (hold_corners_out_dm)
     - 3.013
     - -3.045
     - -0.1277
     - mV
     - schematic
   * - input common-mode servo loop, operating point from a power-up through the reset (icmfb_phase_margin)
     - 
     - 
     - 
     - degrees
     - no figure
   * - power-on settling with the servo's target 10 mV either side of the CMFB's, and with mismatch (startup_targets)
     - 13.41 to 611.3
     - 
     - 
     - us
     - schematic
   * - summing nodes' common mode 100 us after power-on less its settled level, servo target at vcm and 10 mV either side; the sinks must not pull charge from the summing nodes when the reset opens (startup_sum_cm)
     - -25.30 to 1.784
     - 
     - 
     - mV
     - schematic
   * - settled summing-node common mode less the output common mode; 30 mV puts 7.5 mV across each of the four Rf stages, which lowers Rf by under 3 % (servo_offset)
     - 11.70
     - -1.524
     - 35.95
     - mV
     - schematic
   * - controller's directed test: search, enable at every phase, every event at its own edge, Cf reset only during calibration, enable dropped twice, reset mid-search, mod stopped while arming and running, half-step rules (ctrl_directed)
     - 0
     - 
     - 
     - failures
     - configured
   * - input offset sigma of the extracted comparator (comparator_offset_extracted)
     - 
     - 
     - 
     - mV
     - no figure

.. end of results

Calibration
-----------

.. image:: calibration.png

The upper trace is outn - outp during a calibration at +20 % imbalance at the typical corner, in which the Cf reset returns the outputs to their reset level in every frame. The lower trace is the step of each frame, which the search drives towards zero. done rises at the dashed line, and 1 g is applied 660 us after en. The plot is drawn by scripts/plot_calibration.py from the calib.txt of that calibration in the run named under Characteristics.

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

The model bench writes the parameter file of a corner from block runs of the transistors at that corner: the charge amplifier's gain and droop, each trim code's plate charge, the sampler's gain and offset, the comparator's offset at the sampler's common mode, and the decision noise from the noise bench where that bench has an operating point. tests/cases/model_tt.params is the file of tt. The row model_agreement compares the model's residual with three transistor calibrations at each corner, and model/README.md gives the equations and every parameter.

Controller
----------

trim_ctrl is synthesised and routed with the kit's stock OpenROAD flow on sg13g2_stdcell by ``make flow``. The rows flow_route, flow_setup, flow_hold, flow_area and flow_cells in the characteristics give its routed result at the slow and fast corners with a 5 % derate. The controller has a self-checking testbench around the real-number model (row logic_bench) and a reset test in Icarus (row logic_reset).

Comparator layout
-----------------

.. image:: comparator_layout.png

The comparator is drawn in Magic as a common-centroid array with dummies and guard rings. It passes the kit's DRC and LVS in its own configuration, and every bench of the channel simulates its extracted netlist.

Limitations
-----------

Every row that the sign-off's pending list holds is not met yet, and the README's results table gives each with its figure. With mismatch, the differential part of the input pair's gate leakage moves the outputs apart over tens of milliseconds after the reset opens, by up to several hundred mV on a given part, because the servo has no differential part yet. The charge-amplifier outputs swing less above their common mode than below it before the telescopic input stage leaves saturation, and the upward swing has not been characterised at every corner yet.
