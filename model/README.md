# Real-number channel model

`wenlock_channel.sv` is an event-driven SystemVerilog model of the transistor-level channel, with the same ports in the same order. It follows the charge on the two summing nodes and turns it into the outputs, the sampler's difference and the comparator's decision. Its parameters come from block runs of the transistors at one corner, so a chip simulation sees the gain, trim steps and offset of that corner.

## Equations

The rotor is driven with vref − excb. The differential charge into the summing nodes is

Q = (C+ − C− + input_offset)·(vref − excb) + (T_p − T_n)·vref

where input_offset is the channel's own imbalance with every plate at vss, and T_p and T_n are the trims on each side, each the plate charge of its code over vref. A plate carries charge only while its enable and mod are both high, as the channel's AND gates do. The coarse plate gives coarse_trim[coarse], and the fine plate gives fine_trim[fine], plus half_trim while half is high.

Every change of Q steps the output difference outn − outp by ΔQ/feedback_cap. Between changes the step droops through Rf·Cf as exp(−t·droop_rate). While rst_n is low or amp_rst is high the Cf reset holds the step at zero, so the outputs sit at output_cm. The outputs are clipped to vss and vdd.

The sampler takes its high sample at the fall of cds_rst and compares at the rise of strobe. The comparator sees cds_gain·(V_hi − V_lo) of outn − outp plus sampler_offset, and cmp is 1 when that exceeds comparator_offset. cmp is held until the next strobe, and is low while cmp_en is low. A seeded noise term is added to the outputs and drawn afresh at each sample, with an rms of decision_noise/√2 referred to the sensor, because a decision takes two uncorrelated samples.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| vdd, vss | input | real | supply voltages, V |
| vref | input | real | DAC reference and excitation amplitude, V |
| ibias | input | real | reference current, A (not used by the model) |
| excb | input | real | complementary excitation, V |
| mod | input | logic | excitation phase |
| rst_n | input | logic | power-on reset, active low |
| sp, sn | input | real | sensor capacitance from the rotor to each stator, F |
| outp, outn | output | real | charge-amplifier outputs, V |
| cmp | output | logic | comparator decision, 1 when C+ > C− net of the trim |
| coarse[4:0], fine[4:0], half | input | logic | DAC codes and the half-step leg |
| sel_cp, sel_cn, sel_fp, sel_fn | input | logic | plate enables |
| cds_rst, amp_rst, strobe, cmp_en | input | logic | sampler reset, Cf reset, strobe, comparator power |

## Parameters

The model reads its parameters at time 0 from the file named by `+params=PATH` and stops with `$fatal` when the file or any parameter is missing. Each line holds a name and a value in SI units, and lines that start with `#` are comments.

| name | unit | taken from |
|---|---|---|
| feedback_cap | F | vref over the gain of the first 25 g frame of the block run (benches/model_blocks.sp) |
| droop_rate | 1/s | decay of that step from 9 µs to 19.5 µs after the edge |
| output_cm | V | output common mode with the Cf reset just opened |
| input_offset | F | step of a frame with no acceleration and every plate at vss, over the gain |
| coarse_trim_0 to coarse_trim_31 | F | plate charge of each coarse code over vref, through the charge amplifier |
| fine_trim_0 to fine_trim_31 | F | plate charge of each fine code over vref, half step off |
| half_trim | F | plate charge of fine code 0 with the half step, over vref |
| cds_gain | | cds_gain of benches/cds.sp, run without its input drift |
| sampler_offset | V | cds_offset_mv of the same run |
| comparator_offset | V | offset_mv of benches/offset.sp at the run's seed, with its input common mode at the vcmc of the sampler run |
| decision_noise | F | decision_noise_af of the noise bench at the same corner, added by `write_params.py --noise LOG` from that bench's log; the model bench's own file has none, because its runs are noiseless, and a noiseless run (`+noiseless`) needs none |

Code 0 of each range is zero by construction, because a plate whose code is zero stays at vss. The ramp of benches/offset.sp moves 0.125 mV between strobes, about 5 aF at the sensor, so an offset below 0.8 mV is taken again on a ramp of ±1 mV, and half a strobe's step is taken off the ramp's value at the first high decision.

| plusarg | effect |
|---|---|
| +params=PATH | parameter file, required |
| +seed=N | seed of the output noise (default 1) |
| +noiseless | no output noise |
| +tick_ns=T | refresh of the outputs between events, 250 ns by default, 0 for none |

`tests/cases/model_tt.params` is a parameter file for tt that the logic testbench can use. It is written by `model/write_params.py`, and its first lines say from which runs.

## Block run

`benches/model_blocks.sp` runs the whole channel with the codes, plate enables, Cf reset and excitation from bench sources (written per run by `model/blocks.py` into model_codes.spice), the sampler in reset and the comparator off. Every frame follows the calibration's schedule (40 µs, codes changed and the Cf reset closed at R12, high sample at R4). The first frame carries 25 g of acceleration (5 fF), which gives the gain and the droop. The frames that follow step each code in turn. The sensor's acceleration input is set against each code's nominal trim, so that the output stays within its linear swing, and each code's trim is the remaining step over the step of a 25 g frame at the same sample time, plus the acceleration that was set against it. Because a buffer woken from code 0 settles slowly, each range holds the code of its first frame while its plates are disabled.

## Benches and rows

`signoff sim signoff/wenlock.toml model --corner tt --samples 0` (`python3 model/model_bench.py full`) runs the block run once, prints its figures and every parameter (as param_NAME), then calibrates the model with `rtl/trim_ctrl.sv` in Icarus at imbalances −0.2, 0 and +0.2, and runs one transistor calibration at each (the deck of benches/calib.sp, measured by benches/step_measure.py). The model runs without noise there, because the transistor transient is noiseless.

`signoff sim signoff/wenlock.toml fine_step --corner tt --samples 0` (`python3 model/model_bench.py fine_step`) runs the same deck through four frames alone, about 0.2 ms of the channel: a 25 g frame, fine code 31, the half step and a second 25 g frame, and prints the fine step from them. The fine range takes code 31 at the first frame, a frame before its plates are enabled. It reads the fine step of the whole block run to within 0.04 aF (design notes, CPU time of the sign-off). The planted fault fine_unit_doubled aims at its row, fine_step, because the whole block run takes minutes of CPU at each corner.

| figure | meaning | row |
|---|---|---|
| model.residual_error_af | largest absolute difference of the residuals over the three imbalances | model_agreement, at most 100 aF |
| model.residual_af | the model's residual of largest magnitude, signed | |
| model.fine_step_af | fine code 31 over 31 | model_fine_step, at most 80 aF |
| model.fine_span_coarse_steps | fine code 31 with the half step, over one coarse step | model_fine_span, at least 1.53 |
| model.fine_inl_af | largest departure of a fine code's trim from the line through codes 0 and 31 | model_fine_inl, at most 18 aF |
| model.coarse_trim_af_31 | trim of coarse code 31 | model_coarse_range, at least 31000 aF |
| fine_step.fine_step_af | fine code 31 over 31, from the short run | fine_step, at most 80 aF |

## Limits of the model

The model has no finite loop gain of the charge amplifier (the loop_cv bench prints it as dc_gain_db), so it does not follow the small difference between the two sides' gains that an imbalance of the sensor causes. Near a decision threshold such a difference moves the result by up to one fine step. The OTA's settling before each sample is left out too, because more than 8 time constants pass before it.

## Results

The row model_agreement compares the model's residual with the transistors' at imbalances -0.2, 0 and +0.2 at each corner. Its figures, with the run that made them, are in the results table of the project's README and in the datasheet's characteristics. The bench prints both residuals at each imbalance in its log (model_residual_af_* and transistor_residual_af_*).

## Sweep

`make sweep` runs `model/sweep_tb.sv`, which calibrates the model 10,000 times in one Icarus run, at imbalances evenly spread over ±0.2, each with its own noise seed and a comparator offset drawn from a normal distribution whose sigma is the comparator_offset row at tt of the sign-off run given by VALUES. Each residual is the net charge over vref with the plates up after done. `scripts/plot_sweep.py` draws doc/residual_sweep.png with the trim_tt and trim_small points at tt from the same spec/values.csv. Without that file the target fails. The target prints the residual's sigma, its worst value, the number of cases beyond 150 aF and 500 aF, and its run time.

```
make sweep VALUES=path/to/spec/values.csv
```
