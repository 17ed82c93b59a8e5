# Wenlock-trim

Wenlock-trim is a self-calibrating readout channel for a capacitive MEMS accelerometer in IHP SG13G2, built from sg13_lv devices for 1.08 V to 1.32 V and 0 °C to 70 °C. A fully differential charge amplifier turns the capacitance difference of the sensor into a voltage at the 25 kHz excitation, and an input common-mode servo sinks its input pair's gate leakage so that it holds its operating point indefinitely. At enable, a SAR controller takes a polarity decision and ten comparisons (five coarse, five fine) from a clocked comparator behind a two-sample sampler, and sets two 5-bit trim DACs, so that switched trim capacitors cancel the sensor's static imbalance of up to ±29 fF. The trim keeps acting after calibration, while the comparator powers down. The comparator is drawn in Magic and passes the kit's DRC and LVS.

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

The project's sign-off is the `signoff` command, installed on the machine and not part of this repository. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints. Every figure below comes from the schematic unless its From column says extracted. Transient runs are noiseless, so the noise figures are estimates from `.noise`. The table is written by `scripts/results.py` from the run's spec/values.csv.

<!-- results: written by scripts/results.py from the run's spec/values.csv -->
<!-- end of results -->

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, and ngspice 45 with d_cosim, xschem, Magic, KLayout, Netgen, Verilator, Icarus Verilog, Python 3 and GNU make on `PATH`, and the `signoff` command.

| command | what it does |
|---|---|
| `make calib` | builds the netlists, the layout and the controller library, then runs a whole-channel calibration at the typical corner at imbalances -0.2, 0 and +0.2 |
| `make test` | what CI runs: RTL and measurement tests, the pending list, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=gain CORNER=slow_cold` | one bench at one corner while designing |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI |
| `make recalibration` | a calibration with en raised 5 ms after the reset opens, at every corner, outside CI |
| `make layout-picture` | redraws doc/comparator_layout.png from the comparator's GDS |

`.ci/run` installs what it needs, checks the chip tools and the kit, and calls `make test`.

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

The gain G is the change of V_hi - V_lo of outn - outp per aF of C+ - C-, positive when C+ > C-.

## Controller

`rtl/trim_ctrl.sv` runs the search on the 400 kHz clock. A frame is one excitation period of 16 clocks, and Rk is the k-th rising clock edge after mod rises.

| edge | event |
|---|---|
| R4 | cds_rst falls: the sampler's comparator side is released, the high sample |
| R11 | strobe rises: the comparator decides on the low level |
| R12 | cmp is registered and the codes change while the plates sit at vss; cds_rst and amp_rst rise |
| R13 | strobe and amp_rst fall: the Cf reset opens for the next frame |

After en rises the controller waits for the next R12, where the first Cf reset of the calibration closes. Decision 1 sets the polarity with every plate at vss. Decisions 2 to 6 set coarse bits 4 to 0 with the fine DAC at code 8 plus its half step. Decisions 7 to 11 set fine bits 4 to 0 with the half step off, and the half step comes back with done, which centres the residual within half a fine step. A plate whose code is zero stays at vss, except the fine plate while the half step is on. done rises about 11.8 periods after en, and amp_rst never rises after done. en low returns the controller to idle with the codes cleared, and mod quiet for 32 clocks stops the search with fault high.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| netlist/ | hand-written SPICE above the leaves: wenlock_charge_amp, wenlock_channel |
| layout/ | the comparator's Magic script |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks, the sensor model, bench fixtures, the step measurement and the live operating point |
| signoff/ | configurations, the locked limits and the pending list |
| scripts/ | results tables, plots and the layout picture |
| tests/ | controller test, measurement tests, test cases and planted faults |
| doc/ | design review, design notes, crossings and datasheet |

No package is fetched from a registry; everything used comes with the machine.
