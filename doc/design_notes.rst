Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix, or the reason it is still open. Each names the command or bench that showed it.

Open
----

Input gate leakage against the feedback resistor
   The PMOS input pair of cv_ota leaks gate current into summing nodes that only Rf holds at DC, and Rf cannot carry it: a back-to-back sub-threshold chain passes at most the current of its devices at zero gate drive, so the summing nodes creep up and the amplifier locks dead about 12 ms after the reset opens. A calibration lasts under 1 ms after the power-on reset, so the calibration rows are not affected, but the channel does not hold its operating point in service. The rows hold_sum_cm, hold_sum_dm, hold_out_cm and hold_out_dm (bench hold, 50 ms with the excitation running) show it, and the channel still uses the first-cut amplifier because of the next entry.

Input common-mode servo that moved the calibration
   An input common-mode servo (cell icmfb) was built and tried, and is not in the channel now; the repository's history holds it. Its first form integrated the tail's error on a hold capacitor with a pseudo-resistor zero and sank current through long NMOS devices. The zero did not work, because a short pseudo-resistor spans gigaohms to teraohms across the corners, the long NMOS sinks passed 0.5 to 0.8 nA at zero gate drive at fast_hot, and the excitation's common-mode steps at the bcs capacitor corner swung the sink gates by 0.45 V and railed the loop. The second form drove two degenerated PMOS sinks from a proportional error amplifier onto a 0.5 pF gate capacitor, with the amplifier's tail opened while any Cf reset is closed. With a reshaped input pair (32u/1u in two fingers, well on the tail) and vcm from a replica of the tail, that front end held its operating point at every corner for 50 ms, settled within 43 us after power-on, and measured Rf·Cf above 1 ms (`signoff sim signoff/wenlock.toml hold startup pseudo_res --corner tt,slow_cold,fast_hot --samples 0`). Its whole-channel calibration at tt and ±20 %, however, ended about one coarse step off (`signoff sim signoff/wenlock.toml calib --corner tt --samples 0 --at imbalance=0.2`): once the trim plates move, the outputs no longer return to their pre-frame level in the low phase, and about 48 mV of outn - outp stays there in every frame. At fast_hot the outputs saturated. Moving the input pair's well to vdd reduced the error but did not remove it. The cause is not found yet, so the channel was returned to the first-cut amplifier and bias, and the servo stays on the pending list.

Operating point of the small-signal benches
   With the 1 TH hold inductors gone, .op of the charge amplifier converges to a dead state, where the summing nodes sit far below vcm. Nodesets on a few nodes, a lower gmin and abstol, and ngspice's optran all failed to reach the live state. benches/live_op.py now powers up the closed loop in a transient, writes a nodeset for every node from its last point, and loads the bench's deck with them, and Newton with tight tolerances and no gmin or source stepping then starts from the live state. With the servo in place this gave the loop and noise figures at tt and fast_hot. It fails at slow_cold, and a comparator instance in the fixture kept Newton from converging, so the fixture carries the comparator as its input capacitance. Without the servo the amplifier has no live DC state, so these rows are not measured.

Extracted comparator offset runs
   On the extracted comparator, 4 of the 30 offset seeds stop with a time step too small at tt, about 40 ns after a strobe edge while the latch decides (`signoff run signoff/comparator.toml`). The node that ngspice names moves with the order of the netlist, more iterations do not help, and the schematic with every extracted capacitor finishes all 30 seeds, so the trigger lies in the extracted device list. The channel keeps the comparator's schematic until every seed finishes.

Noise
   The input-referred noise at 25 kHz missed 0.06 aF/rtHz with the first-cut amplifier (0.063 aF/rtHz) and with the servo's front end (0.071 aF/rtHz at tt, bench noise with the two-sample fold and the real trim path). The decision noise missed its 15 aF rms in both. The per-block shares are not printed yet.

DAC buffer headroom
   The folding mirror MN3, MN4 of dac_buffer sits 13 to 36 mV below its saturation voltage at code 31 at every corner (row buffer_headroom). The low-voltage cascode mirror cannot fit two saturated NMOS under o1, which is about 0.29 V at fast_hot. A PMOS-side cascode driven from x1 is the likely fix and has not been run.

vcmc follower's loop
   The follower's feedback input is MB2's gate, tied to vcmc inside the bias cell, so the bench cannot break the loop (row vcmc_phase_margin). On a copy of the bias cell with that input on a port, the phase margin was 87 to 90 degrees at the three corners with the sampler's reset closed.

Calibration CPU time
   The break-before-make drivers add about a third to the CPU time of a calibration (297 s against 393 s side by side on a loaded machine), so a calibration now takes longer than the plan's 3 minutes on one core.

Fixed
-----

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
