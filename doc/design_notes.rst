Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix, or the reason it is still open. Figures name the run or deck that made them.

Open
----

Input gate leakage against the feedback resistor
   The PMOS input pair of cv_ota leaks about 0.2 pA/um² of gate area at the typical corner, 1.5 pA/um² at fast_hot and 0.03 pA/um² at slow_cold, into summing nodes that only Rf holds at DC. Rf must be at least 53 GOhm small-signal for Rf·Cf of 1 ms. The first cut (four back-to-back PMOS pairs of 0.15u/10u in series) cannot carry the leakage: with the reset open, the summing nodes creep up by about 25 mV/ms at the typical corner and after about 12 ms the amplifier locks in a dead state with its outputs near 0.06 V. A calibration lasts under 1 ms after the power-on reset, so the calibration rows pass, but the channel does not hold its operating point in service. For the same reason the operating point of the whole channel with the reset open does not converge. The benches start from a supply ramp instead, and the loop and noise benches hold each summing node at its output through a 1 TH inductor, which is the state just after the reset opens.

   A second design tried one pair of anti-parallel MOS diodes (0.15u/4u, wells on vdd), a 48u/0.5u input pair with its well on the tail, and an output common mode placed below the summing nodes by the drop across Rf. It stays alive at every corner, but the noise rose to 0.070 aF/rtHz, the gain at fast_hot fell to 19.9 uV/aF, and at the live point Rf is only n·Ut/I_leak (about 1 GOhm at fast_hot, 3.5 GOhm typical), so Rf·Cf falls to 20 to 70 us. Its whole-channel calibration at +20 % ended at a residual of 600 aF, because the large differential baseline that the leakage leaves on the outputs leaks through the sampler (next entry). The first cut was kept. The fix still to be made is a leakage-cancelling sink on the summing nodes (a replica input device with a slow mirror), for the common-mode part at least.

Sampler weights of a constant level
   Stray capacitance on the far and middle plates of the cds (switch junctions, wire and the comparator's input pair) weights the three samples unequally, so a constant differential level on the outputs is not fully cancelled. About 31 % of it reaches the comparator with the comparator attached (cds bench at the typical corner, row cds_baseline). With the first-cut amplifier the baseline stays small during a calibration and the residuals at the typical corner are within ±145 aF. The sampler needs balanced weights, for example larger capacitors or a neutralised comparator input, before the amplifier can leave a large baseline.

Noise
   The input-referred noise at 25 kHz is 0.063 aF/rtHz at the typical corner against 0.06 (noise bench). The input pair of 24u/1u is limited in area by its gate leakage, and a larger pair adds capacitance to the summing node. The decision noise estimated from the same run is 24 aF rms against the 15 aF of the review's budget.

Pseudo-resistor time constant
   The relaxation of a small charge step after the reset does not decay: the step grows by about 2 % in 500 us (pseudo_res bench), so the measured time constant is negative. The leakage that charges the summing nodes also moves the operating point of the four-pair Rf, whose small-signal conductance there is not the one at 0 V.

Bias reference
   The first-cut bias cell was sized for its reference arriving through a 1 MOhm source shunt, so that 0.82 uA reaches it. The benches feed 1 uA with 100 MOhm of shunt, as the plan gives it, so every block draws about 22 % more than it was sized for. The power after calibration of 14.5 uW at the typical corner includes that excess. The mirror ratios still have to be set for a full 1 uA.

Fixed
-----

Sampler that never saw the high level
   The plan's cds let its far plate float from the first low sample to the strobe, so it followed every move of its near plate and the comparator saw V_lo1 + V_lo2 of outn - outp, never V_hi. The sampler now has two capacitors a side. The first is released at the first low sample and carries the low levels. The second is connected across the two outputs and released at the high sample, so it holds the differential high level, and is then stacked on the first. The cds bench shows a three-sample gain of 0.93 at the typical corner.

Half step during the fine search
   With the half-step leg on during decisions 7 to 11 the search truncates to f + 0.5 and the residual spans 0 to 1 fine step. The controller turns the half step off for the fine search and back on with done, and keeps the fine plate enabled whenever the half step is on.

Strobe left high after done
   The strobe was cleared only in the searching state, so it stayed high after the last decision. The directed test found it, and the strobe now falls at R13 in the done state too.

First feedback resistor across Cf
   A single long 0.15u/40u pair put about 14 fF of its own capacitance across the 19 fF Cf and cut the gain to about 15 uV/aF. Four short pairs in series replaced it.

Buffer compensation
   Compensating the DAC buffer into its folding node gave 80 degrees of phase margin in AC but oscillated once a 40 fF plate switched onto the output. A Miller capacitor of 0.8 pF with a 250 kOhm rhigh nulling resistor replaced it, and the trim transient with real plate switching is part of the buffer's design runs.

Substrate node of the rhigh resistors
   The kit's rhigh symbol names its body sub!, which becomes a local node in a subcircuit and leaves the ladder floating unless every deck ties it. The body is now the cell's vss.

Operating point of the channel
   The controller's output bridges drive their undefined level at mid-supply before the first event, which put 21 kit buffers at mid-supply during the operating point. The bridges now drive 0 V while undefined. A relative tolerance of 1e-4 for every run kept the operating points of the amplifier benches from converging, so each deck now sets its own tolerances.

Time step too small in the calibration
   Some calibration runs stop with a time step too small, most often at the reference node vref: two of the 24 mismatch runs in the sign-off run, and before the reference got its 2 pF decoupling capacitor also a slow_cold and a tt run. The failing set moves when abstol moves (1e-14 A, 1e-13 A and the default each stalled different runs in copies of the decks), so no tolerance setting is a fix. The likely cause is the ladder switches, which overlap for a moment at every code change and short vref to vss through two on-resistances. Break-before-make drive in r2r_dac is the fix still to be made, and the row trim_mismatch stays on the pending list until then. The decoupling capacitor stays on vref, because it keeps the switches' edges off the 100 Ohm reference line.

Calibration CPU time
   ngspice lowers the truncation error tolerance to 1 whenever XSPICE devices are present, which made a calibration take 7 minutes of CPU. The controller is event-driven, so the calibration deck keeps the analog default of 7 (xtrtol), and with a 1 us print step the run takes 2 min 46 s.
