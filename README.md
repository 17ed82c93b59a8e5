# Wenlock-trim

Wenlock-trim is a self-calibrating readout channel for a capacitive MEMS accelerometer in IHP SG13G2, built from sg13_lv devices for 1.08 V to 1.32 V and 0 °C to 70 °C. A fully differential charge amplifier turns the capacitance difference of the sensor into a voltage at the 25 kHz excitation. At enable, a SAR controller takes a polarity decision and ten comparisons (five coarse, five fine) from a clocked comparator and sets two 5-bit trim DACs, so that switched trim capacitors cancel the sensor's static imbalance of up to ±29 fF. The trim keeps acting after calibration, while the comparator powers down.

```
 exc ──┬─ C+ ── sp ──┬── Cf, Rf, reset ──┬──── outp ──┬── 2.2 pF
       └─ C- ── sn ──┤   cv_ota + cmfb   ├──── outn ──┤
 excb ── Cb (x2) ────┘                   │            └── cds (3 samples) ── comparator ──► cmp
                     ▲                   bias
                     └── trim_bank ◄── dac_buffer ◄── r2r_dac ◄── coarse, fine, half
                         C1 = 16 units, C2 = 1 unit a side, plates moved with mod
                                                                 trim_ctrl (SystemVerilog)
```

This first cut has every block as transistors and calibrates at the typical corner. Several rows of the specification are still open; the list that CI prints, `signoff/pending`, names each one with its figure and reason.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the sign-off run that `.ci/run` made on a fresh clone on 2026-12-20 (`signoff run signoff/wenlock.toml`, signoff 1.6c; its report is build/signoff/wenlock/report.json). Transient runs are noiseless, so the noise figures are estimates from `.noise`. The verdict of that run is SIGNOFF OPEN: everything that failed is on the pending list.

| Row | Limit | Result (worst, where) | Status |
|---|---|---|---|
| trim_tt: residual after calibration, tt, imbalance -0.2, 0, +0.2 | ±150 aF | -144.8, -37.2, +144.8 aF | met |
| trim_time_tt and trim_time: enable to done | ≤ 16 periods | 12.81 periods at every corner | met |
| trim: residual at every corner | ±150 aF | slow_cold -40.4 to +31.9 aF; fast_hot -607.3 and +604.7 aF at ±0.2 | missed, pending |
| trim_mismatch: 8 mismatch seeds, imbalance -0.2, 0, +0.2, comparator on its schematic | ±500 aF | 22 of 24 runs from -195 to +200 aF; 2 runs stop with a time step too small | not measured, pending |
| comparator_offset: sigma of 30 seeds, comparator on its schematic | ≤ 3 mV | 2.41 mV | met on the schematic |
| cv_gain: C/V gain after trim | 20 to 32 uV/aF | 23.55 (slow_cold) to 28.44 (fast_hot) | met |
| cv_phase_margin: charge-amplifier loop | ≥ 60° | 90.6° tt, 90.9° fast_hot; slow_cold gives no operating point | not measured at slow_cold, pending |
| cmfb_phase_margin: common-mode loop | ≥ 45° | 51.5° tt, 46.9° fast_hot; slow_cold gives no operating point | not measured at slow_cold, pending |
| buffer_phase_margin: DAC buffer in unity gain | ≥ 45° | 67.3° (fast_hot) | met |
| startup: power-on settling | ≤ 100 us | 11.1 us tt and slow_cold, 121.7 us fast_hot | missed, pending |
| noise: input-referred at 25 kHz, tt, from .noise | ≤ 0.06 aF/rtHz | 0.0631 aF/rtHz | missed, pending |
| power: after calibration, tt (vdd, vref and the 1 uA reference; the controller's logic runs in d_cosim and draws nothing) | ≤ 45 uW | 14.47 uW | met |
| supply_current: after calibration, tt (stretch) | ≤ 15 uA | 14.41 uA | met |
| model_agreement, logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | no bench yet | pending |
| cds_gain (project): three-sample gain | ≥ 0.9 | 0.908 (fast_hot) | met |
| cds_sign (project): wrong decisions at ±0.1 V and ±0.76 V steps | 0 | 0 | met |
| cds_baseline (project): share of a constant level that reaches the comparator | ≤ 0.04 | 0.344 (fast_hot) | missed, pending |
| pseudo_res_tau (project): Rf·Cf after reset | ≥ 1 ms | -20.8 ms tt, -12.4 ms slow_cold, 1.55 ms fast_hot | missed, pending |
| decision_noise (project): one decision, from .noise | ≤ 15 aF rms | 24.1 aF tt, 30.6 aF fast_hot; slow_cold gives no operating point | missed, pending |
| trim_small (project): imbalance ±0.02 and 0.0836 | ±150 aF | within ±45 aF but +232.7 aF at fast_hot, 0.0836 | missed, pending |
| buffer_error (project): buffer less ladder at codes 1, 2, 31 | ±1 mV | +0.174 mV (fast_hot, code 1) | met |
| buffer_floor (project): buffer output at code 0 | ≤ 5 mV | 0.82 mV (fast_hot) | met |
| buffer_phase_margin_low (project): at code 1 | ≥ 45° | 82.2° (fast_hot) | met |
| ctrl_directed (project): controller's directed test in Icarus | 0 failures | 0 of 193 checks failed | met |

A whole-channel calibration at the typical corner took 2 min 56 s of CPU on one core, signoff's own work included (`signoff sim signoff/wenlock.toml calib --corner tt --samples 0 --at imbalance=0.2` on an idle 8-core machine, measured with `time`). This is a benchmark, not a timed test. The whole sign-off run took 25.5 minutes on 8 cores in CI.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, and ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Python 3 and GNU make on `PATH`. The project's sign-off is the `signoff` command, which is installed on the machine and is not part of this repository. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make calib` | builds the netlists and the controller library, then runs a whole-channel calibration at the typical corner at imbalances -0.2, 0 and +0.2 and prints the residual |
| `make test` | what CI runs: schematic and RTL checks, the measurement tests, the pending list, then `signoff run` whole |
| `make sim BENCH=gain CORNER=slow_cold` | one bench at one corner while designing |

`.ci/run` installs what it needs, checks the chip tools and the kit, and calls `make test`.

## Channel ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vref | in | 0.5 V excitation and DAC reference |
| ibias | in | 1 µA reference current into the pin |
| excb | in | complementary excitation for the bridge capacitors |
| mod | in | logic copy of the excitation phase |
| rst_n | in | reset; closes the Cf reset switches while low |
| sp, sn | inout | summing nodes, to the sensor's stators |
| outp, outn | out | charge-amplifier outputs |
| cmp | out | comparator decision, 1 when C+ > C- |
| coarse[4:0], fine[4:0], half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, cds_trk, cds_x, strobe, cmp_en | in | from the controller |

The gain G is the change of V_hi - V_lo of outn - outp per aF of C+ - C-, positive when C+ > C-.

## Controller

`rtl/trim_ctrl.sv` runs the search on the 400 kHz clock. A frame is one excitation period of 16 clocks, and Rk is the k-th rising clock edge after mod rises.

| edge | event |
|---|---|
| R4 | cds_trk falls: high sample |
| R5 | cds_x rises: the sampler stacks its capacitors |
| R11 | strobe rises: second low sample, comparator decides |
| R12 | cmp is registered and the codes change, while the plates sit at vss; the sampler resets |
| R13 | strobe and cds_rst fall: first low sample of the next decision |

Decision 1 sets the polarity with every plate at vss. Decisions 2 to 6 set coarse bits 4 to 0 with the fine DAC at code 8 plus its half step. Decisions 7 to 11 set fine bits 4 to 0 with the half step off, and the half step comes back with done, which centres the residual within half a fine step. A plate whose code is zero stays at vss, except the fine plate while the half step is on. done rises about 12.8 periods after en. en low returns the controller to idle with the codes cleared, and mod quiet for 32 clocks stops the search with fault high.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| netlist/ | hand-written SPICE above the leaves: wenlock_charge_amp, wenlock_channel |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks, the sensor model, bench fixtures and the step measurement |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | controller test, measurement tests, test cases and planted faults |
| doc/ | design review, design notes and datasheet |

No package is fetched from a registry; everything used comes with the machine.
