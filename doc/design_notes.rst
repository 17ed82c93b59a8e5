Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix, or the reason it is still open. Each names the command or bench that showed it.

Open
----

Model agreement at the ends of the range
   The model's residual lies about 42 aF from the transistors' at imbalances of ±0.2 at tt (8.9 aF against -34.2 aF at -0.2, and -7.4 aF against 32.6 aF at +0.2), against 1.3 aF at imbalance 0 (`signoff sim signoff/wenlock.toml model --corner tt --samples 0`). The trim tables moved by under 1 aF between 10 us and 40 us frames, so the frame length is not the cause. The model has no finite loop gain of the charge amplifier (34.7 dB at tt in loop_cv), so it misses the small gain difference between the sides that a large imbalance makes, which is the likely cause. The row model_agreement is met with 57 aF of margin at tt and 32 aF at slow_cold (67.6 aF). At slow_cold the block run also reads a droop rate of -14 /s, a step that still grows 9 us after its edge, as the charge-step bench's first reading did before it waited 20 us, so the model's droop there is not the relaxation of Rf Cf.

DRC density of the controller's block
   The kit's KLayout deck reports 15 density and coverage errors on the controller's routed block of 139 um (global Activ, GatPoly, Metal1 to Metal5 and TopMetal density). These rules hold for the whole chip after its fill. The flow's own fill (USE_FILL = 1) cleared only the two TopMetal rules, so it is not used, and row flow_density stays open until the chip's fill runs (`make flow`).

Differential part of the input servo
   With mismatch at tt the two input devices and the two sinks leak different currents, and Rf cannot carry the difference, so outn - outp ramps at up to 84 mV/ms after the reset opens (about 1.6 pA into Cf) and drifts by up to 688 mV from 1 ms to 50 ms (bench hold, 8 seeds). A linear differential loop that keeps that drift within the row's 5 mV must settle within about 1 ms, so its time constant must lie under about 0.3 ms, while the row pseudo_res_tau asks the same differential feedback for at least 1 ms, so that the 25 kHz signal does not droop. A proportional form, a small pair on outp and outn steering the sinks' current apart up to 3:1 with its crossover near 1 kHz, met every hold row at tt over 8 seeds (outn - outp within -0.08 to +0.03 mV), but the relaxation of a charge step fell to 0.098 ms at tt (`signoff sim signoff/wenlock.toml pseudo_res --corner tt,fast_hot --samples 0`), startup took 391 us at fast_hot, and a calibration at fast_hot and +0.2 ended at +85 aF. A slow form, the same pair behind a lag-lead filter on the steering gates (a back-to-back PMOS pseudo-resistor from each diode, 60 fF from the diode and 1.9 pF across the gates, crossover near 15 Hz), kept the relaxation at 8.6 ms at tt and 1.41 ms at fast_hot, but over 8 seeds at tt outn - outp still drifted by up to 609 mV from 1 ms to 50 ms and ran into the outputs' limits, the outputs' common mode moved by up to -254 mV and the summing nodes' common mode by up to 77 mV (`signoff sim signoff/wenlock.toml hold --corner tt`), as the analysis above predicts, and a calibration at tt and +0.2 ended at 172 aF. Neither form is in the channel. The channel keeps the common-mode servo alone, and rows hold_out_cm and hold_out_dm stay open until the leakage mismatch itself is smaller (a larger input pair with less gate overlap, or a matched pair of sinks trimmed with the calibration).

Operating point of the small-signal benches
   With the 1 TH hold inductors gone, .op of the charge amplifier converges to a dead state, where the summing nodes sit far below vcm. Nodesets on a few nodes, a lower gmin and abstol, and ngspice's optran all failed to reach the live state. benches/live_op.py powers up the closed loop in a transient, writes a nodeset for every node from its last point, and loads the bench's deck with them. A comparator instance in the fixture kept Newton from converging, so the fixture carries the comparator as its input capacitance. Three further faults were found on the way. At slow_cold the power-up stopped at 26.5 us with a time step too small on rst_n, because the 30 us RC reset held the bias cell's small reset inverter in its linear region; a 5 ns reset edge through 100 ohm replaced it (`signoff sim signoff/wenlock.toml loop_cv --corner slow_cold --samples 0`). At tt Newton from the nodesets then ran out of iterations at reltol 1e-3, because only Rf's femtoamperes hold the outputs' difference at DC and rounding moves it from one iteration to the next, so the benches solve at reltol 1e-2, and the outputs' difference of the solution (77 mV at tt) is printed beside the figures. At slow_cold Newton from the nodesets still goes to NaN even at reltol 1e-2, so rows cv_phase_margin, cmfb_phase_margin and noise have no value there.

Noise
   The input-referred noise at 25 kHz missed 0.06 aF/rtHz with the first-cut amplifier (0.063 aF/rtHz), with the reshaped input pair and an earlier servo (0.071 aF/rtHz), and with the present servo (0.0695 aF/rtHz at tt, bench noise with the two-sample fold and the real trim path). The decision noise was 34.9 aF rms against 15 aF. The bench's share table puts the input pair's flicker at 31 % of the spot noise power at tt, its thermal noise at 14 %, its gate-current shot noise at 24 % and the servo sinks' channel noise at 24 %, and at fast_hot the shot noise and the sinks take 37 % and 36 %. Half the power or more therefore follows the leakage, so a larger input pair for less flicker costs as much in shot noise, and the sinks' noise needs degeneration.

Calibration CPU time
   The break-before-make drivers add about a third to the CPU time of a calibration (297 s against 393 s side by side on a loaded machine), so a calibration now takes longer than the plan's 3 minutes on one core.

Fixed
-----

Trim code 1 read low in the model's block run
   In the first block run of the model bench, coarse code 1 read 546 aF against about 1150 aF, and fine code 1 read 20.9 aF against about 72 aF (`signoff sim signoff/wenlock.toml model_blocks --corner tt --samples 0`). The buffers woken from code 0 had not settled within the frame. Each range now holds the code of its first frame from the start while its plates are disabled, and code 1 reads 1144 aF, with the fine INL at 1.8 aF.

Model one fine code apart at imbalance 0
   In the first full model run at tt the model chose the other polarity at imbalance 0, 35.9 aF against the transistors' -35.5 aF, an error of 71.5 aF. The offset deck's ramp moves 0.125 mV between strobes, about 5 aF at the sensor, and its reading lies up to one step above the offset. Offsets under 0.8 mV are now taken again on a ramp of ±1 mV, at the middle of the strobe step, and the error at imbalance 0 is 1.3 aF (`signoff sim signoff/wenlock.toml model --corner tt --samples 0`).

Decision in a frame where mod never fell
   The controller's testbench around the model stopped mod high during the coarse search. The controller still took the decision at R12 of that frame, comparing the high level with itself, and coarse moved from 14 to 13 before fault rose 32.5 clocks after the last mod edge, so the held codes carried one decision without a low sample (`make logic-test`). The decision at R12 now requires mod to have been low at the edge before, so a fault holds the codes of the last whole frame.

Wire RC of the flow's timing corners
   The flow script's slow and fast timing sessions scaled the wire RC before extracting it, and both corners came out with the same 0.915 pF of wire capacitance. The scaling now follows the extraction, which gives 1.006 pF at slow and 0.823 pF at fast (`make flow`).

OpenROAD crash on the slew count
   A fresh timing session of the flow script crashed (exit 139) on the count of maximum-slew violations. Reporting the slew, capacitance and fanout violators first avoids it, and the script does so in each corner's session.

Logic testbench at the threshold points
   The first noiseless pass of the controller's testbench failed 48 calibrations at imbalances placed exactly one fine step from a coarse threshold, where the residual lands on the half-step bound of 35.94 aF and rounding put it just over (`make logic-test LOGIC_PLUSARGS=+noiseless`). The bound carries a stated 0.01 aF margin. The pass with the model's noise could not see the planted slip on the last fine bit at all, because its one fine step of error lies inside the noise allowance, so the bench runs a noiseless pass and a noisy pass and adds their failures.

Charge step that grows at slow_cold
   In the bench pseudo_res at slow_cold the charge step on the outputs grew from 23.27 mV to 23.52 mV over 500 us instead of relaxing, so the row read -46 ms (the .ci/run on commit 348aa96). Readings every few microseconds showed the cause: 5 us after the step, where the bench took its first reading, the step was still 1.2 % short of its settled 23.55 mV, which it reached by 50 us and from which it then relaxed by 0.1 % in 500 us. The first reading now waits 20 us after the step. The row then reads 32.8 ms at tt, 48.5 ms at slow_cold and 1.39 ms at fast_hot (`signoff sim signoff/wenlock.toml pseudo_res --corner tt,slow_cold,fast_hot --samples 0`).

Extracted comparator offset runs
   On the extracted comparator some offset seeds stopped with a time step too small about 30 to 40 ns after a strobe edge, while the output inverters switched, and ngspice named node ib (`signoff sim signoff/comparator.toml offset --corner tt`). Gear at reltol 1e-4 stopped 4 of 30 seeds, trapezoidal at reltol 1e-4 stopped 2 of 30, gear at the default reltol 1 of the 22 that ran, rshunt = 1e12 again 4 of 30, and 5 fF on ib for the bias cell's mirror drain again 4 of 30. Seed 19 stopped at the same instant with the dummies' large junction areas set to zero, so those junctions are not the trigger. Every stopped run had already made its first high decision, 12 to 120 us before it stopped, at an input well past its offset. The offset needs only that first decision, so the bench now stops the transient once the output has switched high (`stop when`). All 30 seeds then finish at every corner, with sigma 1.95 mV at tt, 1.92 mV at slow_cold and 1.99 mV at fast_hot (`signoff sim signoff/comparator.toml offset --corner tt` and `--corner slow_cold,fast_hot`), and each offset run takes under half its earlier time.

Phase margin a turn too high
   make crossings printed a CMFB phase margin of 413 degrees at fast_hot_wcs, because the continuous phase of the loop gain started a turn up and the bench added 180 degrees to it (bench loop_cmfb, phase at unity gain +233 degrees). Every loop bench now folds the phase at unity gain into -360 to 0 degrees before it adds 180, which gives 53 degrees there.

Recalibration time-out
   The first make recalibration ran every calibration into the calib bench's 10-minute time-out, because a run with en 5 ms after the reset covers about 6 ms instead of 0.9 ms. The recalibration now has its own bench in benches/recalibration.toml with a 90-minute time-out, and the calib bench's time-out is 20 minutes, because a calibration took up to 8 minutes on a loaded machine.

DAC buffer headroom
   The folding mirror MN3, MN4 of dac_buffer sat 13 to 36 mV below its saturation voltage at code 31 (row buffer_headroom), because two NMOS under o1 each needed about 0.13 V at fast_hot, where o1 is only 0.29 V, and the low-voltage mirror also needed Vgs(MN3) above two saturation voltages. The folding mirror moved to the PMOS side (MP7, MP8 with their gates on x1), MN3 and MN4 became wide fixed sinks with their own bias branch, and MN5, MN6 were widened. The headroom is now 15 mV at fast_hot and 29 mV at tt (bench buffer at the three corners).

DAC buffer undershoot after a code step
   With a stacked output device and 0.15 uA from MPO, a calibration at tt stopped at 135.9 us with a time step too small on vref (`signoff sim signoff/wenlock.toml calib --corner tt --samples 0 --at imbalance=-0.2`). After a 0 to 16 code step the tail slewed o1 through the compensation capacitor faster than MPO could feed the output, which fell to -0.14 V. One output device with MPO's current above the tail's (0.2 against 0.15 uA) keeps the output above -20 mV, and the calibration completes.

vcmc follower's loop
   The follower's feedback input, MB2's gate, was tied to vcmc inside the bias cell, so the bench could not break the loop (row vcmc_phase_margin). The input is now the port vcmc_sense, tied to vcmc at every instance, and the phase margin is 89 degrees at the three corners with the sampler's reset closed (bench loop_vcmc).

Calibration stopped while a DAC settled
   A calibration at tt and imbalance 0.02 stopped at 333 us with a time step too small on vref, while the fine buffer settled after a code change, and the same channel with the reset released at 31.25 us stopped at 134 us (`signoff sim signoff/wenlock.toml calib --corner tt --samples 0 --at imbalance=0.02`). Ten times the iteration limit per time point (itl4 = 100) stopped both runs at the same instants, and a run that saved its output only from 332 us passed the same instant, so the step history decides it. A charge tolerance of 1e-16 let the second run finish. With the time step capped at 0.5 us instead of 1 us both runs finish (17.6 aF at imbalance 0.02), in about the same CPU time, and the deck keeps that cap.

Input gate leakage against the feedback resistor
   The PMOS input pair of cv_ota leaks gate current into summing nodes that only Rf holds at DC, and Rf cannot carry it, because a back-to-back sub-threshold chain passes at most the current of its devices at zero gate drive. In the first cut the summing nodes crept up and the amplifier locked dead about 12 ms after the reset opened. The input common-mode servo icmfb now senses the OTA's tail against a replica of the tail and input device with its gate at vcm, and two NMOS sinks take the common-mode part of the leakage from sp and sn (bench hold, 50 ms with the excitation running, and bench startup).

Servo sinks that moved the calibration
   The servo's first form integrated its error on a hold capacitor with a pseudo-resistor zero and sank current through long NMOS devices with their sources on vss. The zero did not work, because a short pseudo-resistor spans gigaohms to teraohms across the corners, the sinks passed 0.5 to 0.8 nA at zero gate drive at fast_hot, and the excitation's common-mode steps at the bcs capacitor corner swung the sink gates by 0.45 V and railed the loop. The second form drove PMOS sinks, each degenerated by a diode from its summing node, from a proportional error amplifier. It held the operating point at every corner, but a calibration at tt and ±20 % ended about one coarse step off, and with the sinks disabled the same channel calibrated to -16 aF (`signoff sim signoff/wenlock.toml calib --corner tt --samples 0 --at imbalance=0.2`). A sink whose source is the summing node conducts exponentially in that node's voltage, so every excursion of the summing nodes while the outputs settle or clip became differential charge, and about 48 mV of outn - outp stayed in the low phase of every frame once the trim plates moved. The sinks are now NMOS with the drain on the summing node, so their current does not follow it, and their sources sit on vcp, about 0.2 V under vcm, which keeps them off with the gate at vss at every corner. A clamp device on the error amplifier's output mirrors into them at 1/25, which limits them and turns them off while a Cf reset stops the amplifier. With them the calibration at ±20 % ended within ±82 aF at tt and fast_hot.

Sampler weights of a constant level
   The three-sample sampler stacked two capacitors through floating nodes, whose strays weighted the samples unequally, so part of any constant output level reached the comparator and moved the fast_hot calibration to ±605 aF. The two-sample sampler with one series capacitor a side cancels a constant level exactly (row cds_baseline, bench cds).

Sampler gain at 250 fF
   With 250 fF series capacitors, about 28 fF of stray on the comparator side (mostly the comparator's input pair) left the sampler's gain at 0.885 at fast_hot, under the row's 0.9. The capacitors are now 300 fF.

Ladder switches that overlapped
   Each ladder leg's two switches overlapped at a code change and shorted vref to vss through two on-resistances, and two of 24 mismatch calibrations stopped with a time step too small. A cross-coupled NOR pair per leg now keeps both gates off for about a nanosecond at every change, and both runs that had stalled complete.

Controller test that passed mutants
   The directed test checked only the distance of events from mod edges, so mutants that moved the strobe to R9 or the high sample into the low phase passed, and a failed check did not set make's exit status. The test now counts the edges R0 to R15 itself and checks every output change at its own edge, and it ends with $fatal when any check failed.

Comparator layout against the kit's rules
   The Magic generators' defaults failed DRC on the smallest devices (gate contact too close to source and drain metal, implant too close to the gate), guard rings of different heights could not abut, and unused generator vias failed Metal2's minimum area. Wider gate extensions, rings shared only by identical devices, and vias turned off where the metal is tied in Metal1 fixed them.

Half step during the fine search
   With the half-step leg on during decisions 7 to 11 the search truncates to f + 0.5 and the residual spans 0 to 1 fine step. The controller turns the half step off for the fine search and back on with done, and keeps the fine plate enabled whenever the half step is on.

Strobe left high after done
   The strobe was cleared only in the searching state, so it stayed high after the last decision. The directed test found it, and the strobe now falls at R13 in the done state too.

First feedback resistor across Cf
   A single long 0.15u/40u pair put about 14 fF of its own capacitance across the 19 fF Cf and cut the gain to about 15 uV/aF. Four short pairs in series replaced it.

Buffer compensation
   Compensating the DAC buffer into its folding node gave 80 degrees of phase margin in AC but oscillated once a 40 fF plate switched onto the output. A Miller capacitor of 0.8 pF with a 250 kOhm rhigh nulling resistor replaced it.

Substrate node of the rhigh resistors
   The kit's rhigh symbol names its body sub!, which becomes a local node in a subcircuit and leaves the ladder floating unless every deck ties it. The body is now the cell's vss.

Calibration truncation error
   ngspice lowers the truncation error tolerance to 1 whenever XSPICE devices are present, which made a calibration take 7 minutes of CPU. The controller is event-driven, so the calibration deck keeps the analog default of 7 (xtrtol).
