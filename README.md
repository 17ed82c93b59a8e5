# Wenlock-trim

Wenlock-trim is a self-calibrating readout channel for a capacitive MEMS accelerometer in IHP SG13G2, built from sg13_lv devices for 1.08 V to 1.32 V and 0 °C to 70 °C. A fully differential charge amplifier turns the capacitance difference of the sensor into a voltage at the 25 kHz excitation, and an input common-mode servo sinks the common-mode part of its input pair's gate leakage. The feedback capacitors are reset for one clock in every frame, during calibration and after it, so no leakage charge outlives its frame. At enable, a SAR controller takes a polarity decision and ten comparisons (five coarse, five fine) from a clocked comparator behind a two-sample sampler, and sets two 5-bit trim DACs, so that switched trim capacitors cancel the sensor's static imbalance of up to ±29 fF. The trim keeps acting after calibration, while the comparator powers down. The comparator is drawn in Magic, passes the kit's DRC and LVS, and every bench of the channel simulates its extracted netlist. A real-number SystemVerilog model of the channel, whose parameters come from block runs of the transistors at each corner, serves chip simulations, and the controller is routed with the kit's stock OpenROAD flow.

```
 exc ──┬─ C+ ── sp ──┬── Cf, Rf, reset ──┬──── outp ──┬── 2.2 pF
       └─ C- ── sn ──┤   cv_ota + cmfb   ├──── outn ──┤
 excb ── Cb (x2) ────┤                   │            └── cds (300 fF a side) ── comparator ──► cmp
                     ├── icmfb (tail against a replica, NMOS sinks)
                     ▲                   bias
                     └── trim_bank ◄── dac_buffer ◄── r2r_dac ◄── coarse, fine, half
                         C1 = 16 units, C2 = 1 unit a side, plates moved with mod
                                                                 trim_ctrl (SystemVerilog)
```

## Results

The project's sign-off is the `signoff` command, installed on the machine and not part of this repository. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints. In the channel's configuration every bench simulates the comparator's extracted layout and the other blocks' schematics with estimated wire loads, which the From column calls schematic. Command bench marks the project's own scripted benches (the model's block runs, the logic testbench and the flow), model against transistors the model's agreement row, and layout the comparator's own configuration. Transient runs are noiseless, so the noise figures are estimates from `.noise`. The table is written by `scripts/results.py` from the run's spec/values.csv.

<!-- results: written by scripts/results.py from the run's spec/values.csv -->
Figures of the .ci/run on a fresh clone of commit 07e9990 with an empty HOME on 2026-12-22, 20 min 0 s on 8 cores, which ended SIGNOFF OPEN for wenlock and SIGNOFF PASS for comparator.

| Row | Limit | Result | From | Status |
|---|---|---|---|---|
| wenlock: trim_tt, residual offset after calibration, referred to the sensor | -150 to 150 aF | -35.18 to 16.35 (3 runs), worst -35.18 at tt imbalance=0 | schematic | met |
| wenlock: trim_time_tt, modulation periods from enable to done | ≤ 16 periods | 11.84 (3 runs), worst 11.84 at tt imbalance=-0.2 | schematic | met |
| wenlock: trim, residual offset after calibration, referred to the sensor | -150 to 150 aF | -35.18 to 39.69 (9 runs), worst 39.69 at slow_cold imbalance=0 | schematic | met |
| wenlock: trim_time, modulation periods from enable to done | ≤ 16 periods | 11.84 (9 runs), worst 11.84 at tt imbalance=-0.2 | schematic | met |
| wenlock: trim_mismatch, worst residual offset over fixed mismatch seeds, with the extracted comparator | -500 to 500 aF | -176.6 to 122.2 (24 runs), worst -176.6 at tt imbalance=-0.2 sample 2 | schematic | met |
| wenlock: comparator_offset, input offset sigma of the extracted comparator | ≤ 3 mV | 1.938 (tt, sigma of 30 samples) | command bench | met |
| wenlock: cv_gain, C/V gain after trim | 20 to 32 uV/aF | 23.60 to 28.49 (3 runs), worst 28.49 at fast_hot | schematic | met |
| wenlock: cv_phase_margin, charge-amplifier loop, loaded by the comparator and trim network | ≥ 60 degrees | 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity) |  | not measured, pending |
| wenlock: cmfb_phase_margin, common-mode feedback loop of the charge amplifier | ≥ 45 degrees | 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity) |  | not measured, pending |
| wenlock: buffer_phase_margin, DAC buffer in unity gain, driving its trim plates | ≥ 45 degrees | 74.53 to 105.1 (3 runs), worst 74.53 at fast_hot | schematic | met |
| wenlock: startup, power-on settling of the summing nodes and output common mode, from a supply ramp with rst_n low for 20 us | ≤ 100 us | 13.28 to 212.4 (3 runs), worst 212.4 at fast_hot | schematic | missed, pending |
| wenlock: noise, input-referred noise at 25 kHz, estimated from .noise | ≤ 0.06 aF/rtHz | 0.0695 (1 runs), worst 0.0695 at tt | schematic | missed, pending |
| wenlock: power, power after calibration | ≤ 45 uW | 14.01 to 15.03 (3 runs), worst 15.03 at tt imbalance=-0.2 | schematic | met |
| wenlock: supply_current, supply current after calibration | ≤ 15 uA | 12.91 to 14.88 (3 runs), worst 14.88 at tt imbalance=-0.2 | schematic | stretch, met |
| wenlock: model_agreement, residual offset of the real-number model against the transistors | ≤ 100 aF | 5.184 to 78.55 (3 runs), worst 78.55 at slow_cold | model against transistors | met |
| wenlock: logic_bench, self-checking controller bench around the model | ≤ 0 failures | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: logic_reset, controller outputs unknown after reset, in Icarus | ≤ 0 outputs | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: flow_route, routing and DRC violations of the controller's stock OpenROAD flow | ≤ 0 violations | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: flow_setup, worst setup slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 1247 (1 runs), worst 1247 at tt | command bench | met |
| wenlock: flow_hold, worst hold slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.1165 (1 runs), worst 0.1165 at tt | command bench | met |
| wenlock: cds_gain, two-sample gain C/(C + Cp) of the sampler, (fa - fb) over V_hi - V_lo of outn - outp; above 1 the measurement is wrong | 0.9 to 1 | 0.9084 to 0.9260 (3 runs), worst 0.9084 at fast_hot | schematic | met |
| wenlock: cds_sign, wrong decisions of sampler and comparator at steps of +-0.1 V and +-0.76 V, and at +0.1 V right after -0.76 V | ≤ 0 decisions | 0 (3 runs), worst 0 at tt | schematic | met |
| wenlock: cds_baseline, share of a constant differential level on the outputs that reaches the comparator, between two frames with the same drift; 4 % of 100 mV is one fine step | ≤ 0.04 | 0 to 5e-07 (3 runs), worst 5e-07 at fast_hot | schematic | met |
| wenlock: pseudo_res_tau, feedback time constant Rf Cf after reset, from the relaxation of a charge step | ≥ 1 ms | 1.387 to 48.50 (3 runs), worst 1.387 at fast_hot | schematic | met |
| wenlock: decision_noise, rms noise of one two-sample decision, estimated from .noise with kT/C of both sampling capacitors, referred to the sensor | ≤ 15 aF | 2 of 3 runs gave no value: at fast_hot, no line 'decision_noise_af = number' was printed (only: sum_error_mv, out_dm_mv) |  | not measured, pending |
| wenlock: trim_small, residual at small imbalances and just above a coarse threshold | -150 to 150 aF | -39.32 to 39.39 (9 runs), worst 39.39 at slow_cold imbalance=-0.02 | schematic | met |
| wenlock: trim_reset_high, residual with the power-on reset released in the high excitation phase | -150 to 150 aF | -9.970 to 10.00 (2 runs), worst 10.00 at fast_hot imbalance=0.2 reset_at=31.25u | schematic | met |
| wenlock: trim_fast_cold, residual offset after calibration with fast transistors at 0 C, at both ends of the supply | -150 to 150 aF | -9.515 to 9.376 (4 runs), worst -9.515 at fast_hot imbalance=0.2 temp=0 vdd=1.32 | schematic | met |
| wenlock: buffer_error, DAC buffer output less its ladder voltage at the lowest codes in use and at full scale, coarse (fine = 0) and fine range with its half step (fine = 1) | -1 to 1 mV | -0.6751 to 0.0187 (18 runs), worst -0.6751 at fast_hot code=31 fine=1 | schematic | met |
| wenlock: buffer_error_half, fine DAC buffer output less its ladder voltage at the half step alone, 7.8 mV, the lowest level that a fine plate carries | -1 to 1 mV | -0.4681 to 0.0497 (3 runs), worst -0.4681 at fast_hot code=0 fine=1 | schematic | met |
| wenlock: buffer_floor, DAC buffer output at code 0, both ranges | ≤ 5 mV | -0.4681 to 0.8266 (6 runs), worst 0.8266 at slow_cold code=0 fine=0 | schematic | met |
| wenlock: buffer_headroom, least drain-source voltage above saturation over the buffer's devices at full scale, both ranges | ≥ 0 mV | 15.02 to 35.72 (6 runs), worst 15.02 at fast_hot code=31 fine=1 | schematic | met |
| wenlock: buffer_phase_margin_low, DAC buffer in unity gain at the lowest coarse code, each range with its own plate | ≥ 45 degrees | 82.90 to 95.10 (6 runs), worst 82.90 at fast_hot code=1 fine=1 | schematic | met |
| wenlock: buffer_phase_margin_fine, fine DAC buffer in unity gain at full scale, driving its own C2 plate | ≥ 45 degrees | 75.62 to 106.3 (3 runs), worst 75.62 at fast_hot code=31 fine=1 | schematic | met |
| wenlock: vcmc_phase_margin, follower that sets the sampler's reference vcmc, loaded by the sampler with its reset closed | ≥ 45 degrees | 88.80 to 89.37 (3 runs), worst 88.80 at fast_hot reset=1 | schematic | met |
| wenlock: hold_sum_cm, drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, excitation running; 3 mV moves the input pair's gate leakage by under 4 % | -3 to 3 mV | 0.0005 to 0.0044 (8 runs), worst 0.0044 at tt sample 4 | schematic | met |
| wenlock: hold_sum_dm, drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens | -3 to 3 mV | -7e-05 to 0.0001 (8 runs), worst 0.0001 at tt sample 7 | schematic | met |
| wenlock: hold_out_cm, drift of the outputs' common mode from 1 ms to 50 ms after the reset opens | -3 to 3 mV | -0.0004 to -0.0001 (8 runs), worst -0.0004 at tt sample 1 | schematic | met |
| wenlock: hold_out_dm, drift of outn - outp from 1 ms to 50 ms after the reset opens; 5 mV is 2.5 % of the 0.2 V swing a side and the differential leakage that Rf carries | -5 to 5 mV | -0.0348 to 0.0462 (8 runs), worst 0.0462 at tt sample 1 | schematic | met |
| wenlock: hold_corners_sum_cm, drift of the summing nodes' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch | -3 to 3 mV | 0.0004 to 0.0024 (3 runs), worst 0.0024 at tt | schematic | met |
| wenlock: hold_corners_sum_dm, drift of the summing nodes' difference from 1 ms to 50 ms after the reset opens, at every corner without mismatch | -3 to 3 mV | -5.7e-06 to 8.4e-06 (3 runs), worst 8.4e-06 at tt | schematic | met |
| wenlock: hold_corners_out_cm, drift of the outputs' common mode from 1 ms to 50 ms after the reset opens, at every corner without mismatch | -3 to 3 mV | -0.0001 to 0 (3 runs), worst -0.0001 at slow_cold | schematic | met |
| wenlock: hold_corners_out_dm, drift of outn - outp from 1 ms to 50 ms after the reset opens, at every corner without mismatch | -5 to 5 mV | -0.0229 to 4.2e-06 (3 runs), worst -0.0229 at fast_hot | schematic | met |
| wenlock: icmfb_phase_margin, input common-mode servo loop, operating point from a power-up through the reset | ≥ 45 degrees | 2 of 3 runs gave no value: at fast_hot, no line 'pm_deg = number' was printed (only: sum_error_mv, out_dm_mv, dc_gain_db, unity_hz, phase_unity) |  | not measured, pending |
| wenlock: startup_targets, power-on settling with the servo's target 10 mV either side of the CMFB's, and with mismatch | ≤ 100 us | 13.41 to 611.3 (16 runs), worst 611.3 at tt target_offset=0.01 sample 1 | schematic | missed, pending |
| wenlock: startup_sum_cm, summing nodes' common mode 100 us after power-on less its settled level, servo target at vcm and 10 mV either side; the sinks must not pull charge from the summing nodes when the reset opens | -5 to 5 mV | -25.30 to 1.784 (24 runs), worst -25.30 at tt target_offset=0 sample 6 | schematic | missed, pending |
| wenlock: servo_offset, settled summing-node common mode less the output common mode; 30 mV puts 7.5 mV across each of the four Rf stages, which lowers Rf by under 3 % | -30 to 30 mV | -1.524 to 35.95 (3 runs), worst 35.95 at fast_hot | schematic | missed, pending |
| wenlock: model_fine_step, fine trim step from the plate charge of fine code 31 through the charge amplifier; half of it must stay within the 40 aF of fine quantization in the residual budget | ≤ 80 aF | 65.51 to 78.90 (3 runs), worst 78.90 at slow_cold | schematic | met |
| wenlock: fine_step, fine trim step from the plate charge of fine code 31 through the charge amplifier, in a short run of the channel with a gain frame on each side of fine code 31 and the half step; half of it must stay within the 40 aF of fine quantization in the residual budget | ≤ 80 aF | 65.49 to 78.90 (3 runs), worst 78.90 at slow_cold | schematic | met |
| wenlock: model_fine_span, fine code 31 with its half step over one coarse step; the coarse search leaves the target up to 1.53 steps above its result | ≥ 1.53 coarse steps | 1.967 to 1.970 (3 runs), worst 1.967 at tt | schematic | met |
| wenlock: model_fine_inl, largest departure of a fine code's trim from the line through codes 0 and 31; a quarter of a fine step is the residual budget's fine nonlinearity | ≤ 18 aF | 1.807 to 4.674 (3 runs), worst 4.674 at slow_cold | schematic | met |
| wenlock: model_coarse_range, trim of coarse code 31, against the specification's coarse range of 31 fF | ≥ 31000 aF | 32495 to 39134 (3 runs), worst 32495 at fast_hot | schematic | met |
| wenlock: ctrl_directed, controller's directed test: search, enable at every phase, every event at its own edge, Cf reset in every frame from arming on, enable dropped twice, reset mid-search, mod stopped while arming and running, half-step rules | ≤ 0 failures | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: flow_latches, latches in the controller's synthesised netlist | ≤ 0 latches | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: flow_ports, ports of the controller's synthesised and final netlists that differ from the RTL's in name, direction or width | ≤ 0 ports | 0 (1 runs), worst 0 at tt | command bench | met |
| wenlock: flow_density, density and coverage rules of the kit's DRC on the controller's routed block, which route_violations leaves out | ≤ 0 violations | 15.00 (1 runs), worst 15.00 at tt | command bench | missed, pending |
| wenlock: flow_area, standard-cell area of the routed controller, without fill, recorded | none | 4541 (1 runs), worst 4541 at tt | command bench | recorded |
| wenlock: flow_cells, standard cells of the routed controller, without fill, recorded | none | 328.0 (1 runs), worst 328.0 at tt | command bench | recorded |
| wenlock: flow_electrical, slew, capacitance and fanout violations of the controller's routed block, worst of the slow and fast corners | ≤ 0 violations | 0 (1 runs), worst 0 at tt | command bench | met |
| comparator: comparator_offset_extracted, input offset sigma of the extracted comparator | ≤ 3 mV | 1.938 (tt, sigma of 30 samples) | layout | met |
<!-- end of results -->

## Benchmarks

CI must fit in 200 CPU minutes, so that it lands within its 120 minutes on a machine of 2 cores, and aims at 30 minutes on 8 cores. Most of its CPU time goes to the 57 whole-channel calibrations (48 for the calibration rows and 9 in the model bench), each 771 us of the channel with the controller in d_cosim, to the model's block run of 2.7 ms of the channel once at each corner, and to the 11 hold runs of 50 ms. `make test` runs the channel's configuration on every core and the comparator's beside it on one. The .ci/run in the table took 135 CPU minutes in 20 min 0 s on 8 cores. Earlier runs with less work took 184 to 211 CPU minutes on this machine, so its spread is larger than the margin; the design notes (CI at the edge of its CPU budget, and CPU time of the sign-off) give the runs and what each change saved. The table is written by `scripts/benchmarks.py` from the `time -p` output of the .ci/run and from the wall and CPU time that one calibration of that run printed in its log (benches/cpu_time.py).

<!-- benchmarks: written by scripts/benchmarks.py from time -p outputs -->
| what | run | wall time | CPU time |
|---|---|---|---|
| .ci/run on 8 cores | the .ci/run of commit 07e9990 above | 20 min 0 s | 134 min 40 s |
| one calibration on one core | calib at tt, imbalance +0.2, in the .ci/run of commit 07e9990 above, beside that run's other jobs on 8 cores | 1 min 14 s | 1 min 4 s |
| model sweep of 10,000 cases on one core | make sweep of commit 07e9990, with the values of the .ci/run above | 0 min 13 s | 0 min 14 s |
<!-- end of benchmarks -->

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME`, and ngspice 45 with d_cosim, xschem, Magic, KLayout, Netgen, Verilator, Icarus Verilog, Yosys, OpenROAD, Python 3 and GNU make on `PATH`, and the `signoff` command.

| command | what it does |
|---|---|
| `make calib` | builds the netlists, the layout and the controller library, then runs a whole-channel calibration at the typical corner at imbalances -0.2, 0 and +0.2 |
| `make test` | what CI runs: RTL and measurement tests, the pending list, then `signoff run` on every configuration in signoff/, side by side, each line behind its configuration's name, the verdicts last and each whole output in build/NAME.signoff.log |
| `make sim BENCH=gain CORNER=slow_cold` | one bench at one corner while designing |
| `make crossings JOBS=4` | the shortest bench of each block at the crossings of the ranges, outside CI, recorded in doc/crossings.rst |
| `make recalibration JOBS=4` | a calibration with en raised 5 ms after the reset opens, at every corner, outside CI, recorded in doc/crossings.rst |
| `make layout-picture` | redraws doc/comparator_layout.png from the comparator's GDS |
| `make flow` | takes the controller through the kit's stock OpenROAD flow on sg13g2_stdcell and prints its route violations, slack at the slow and fast corners, area and cell count |
| `make logic-test` | the controller's self-checking testbench around the real-number model in Icarus, at the parameters of tests/cases/model_tt.params (`LOGIC_PLUSARGS=+noiseless` for the noiseless pass) |
| `make reset-test` | the controller's reset test in Icarus, which counts every output bit that is unknown after reset |
| `make sweep VALUES=build/signoff/wenlock/spec/values.csv` | the real-number model over 10,000 imbalances, noise seeds and comparator offsets at tt, plotted in doc/residual_sweep.png with the transistor points and the offset sigma of that sign-off run |
| `make plots RUN=build/signoff/wenlock` | redraws the datasheet's calibration, noise and loop-gain plots from a sign-off run |

`.ci/run` installs what it needs, checks the chip tools and the kit, and calls `make test` under `time -p`.

## Channel ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vref | in | 0.5 V excitation and DAC reference |
| ibias | in | 1 µA reference current into the pin |
| excb | in | complementary excitation for the bridge capacitors |
| mod | in | logic copy of the excitation phase |
| rst_n | in | reset, closes the Cf reset switches while low |
| sp, sn | inout | summing nodes, to the sensor's stators |
| outp, outn | out | charge-amplifier outputs |
| cmp | out | comparator decision, 1 when C+ > C- |
| coarse[4:0], fine[4:0], half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, amp_rst, strobe, cmp_en | in | from the controller |

The gain G is the change of V_hi - V_lo of outn - outp per aF of C+ - C-, positive when C+ > C-. V_hi is outn - outp at R4 and V_lo is outn - outp at R11 of the same frame, the instants at which the sampler takes its two samples, and the residual offset is V_hi - V_lo over G with no acceleration.

## Controller

`rtl/trim_ctrl.sv` runs the search on the 400 kHz clock. A frame is one excitation period of 16 clocks, and Rk is the k-th rising clock edge after mod rises.

| edge | event |
|---|---|
| R4 | cds_rst falls: the sampler's comparator side is released, the high sample |
| R11 | strobe rises: the comparator decides on the low level |
| R12 | cmp is registered and the codes change while the plates sit at vss; cds_rst and amp_rst rise |
| R13 | strobe and amp_rst fall: the Cf reset opens for the next frame |

After en rises the controller waits for the next R12, where the first Cf reset of the calibration closes. Decision 1 sets the polarity with every plate at vss. Decisions 2 to 6 set coarse bits 4 to 0 with the fine DAC at code 8 plus its half step. Decisions 7 to 11 set fine bits 4 to 0 with the half step off, and the half step comes back with done, which centres the residual within half a fine step. A plate whose code is zero stays at vss, except the fine plate while the half step is on. done rises within 16 periods of en (row trim_time). amp_rst keeps closing the Cf reset from R12 to R13 in every frame after done, so the channel stays in the state in which the search nulled it. en low returns the controller to idle with the codes cleared, and mod quiet for 32 clocks stops the search with fault high.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| netlist/ | hand-written SPICE above the leaves: wenlock_charge_amp, wenlock_channel |
| layout/ | the comparator's Magic script |
| rtl/ | controller and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the channel, its block extraction and its bench (model/README.md) |
| flow/ | the controller's OpenROAD flow script, its design configuration and constraints |
| benches/ | ngspice decks, the sensor model, bench fixtures, the step measurement and the live operating point |
| signoff/ | configurations, the locked limits and the pending list |
| scripts/ | results tables, benchmarks, plots and the layout picture |
| tests/ | controller tests (directed, logic testbench around the model, reset test), measurement and flow tests, test cases and planted faults |
| doc/ | design review, design notes, crossings and datasheet |

CI fetches no package from a registry; everything that it uses comes with the machine. scripts/plot_calibration.py, which draws doc/calibration.png outside CI, needs matplotlib from PyPI.
