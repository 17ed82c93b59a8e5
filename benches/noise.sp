* Charge-amplifier noise

.param vexc=0.5
.param period_half=17.5u
.param sample_cap=300f
.csparam vexc={vexc}
.csparam period_half={period_half}
.csparam sample_cap={sample_cap}

vdd vdd 0 {vdd}
vss vss 0 0
* Power-on reset, released at 20 us in the power-up and open at the operating point
vrst rst_source 0 dc {vdd} pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture plates=1
xamp sp sn outp outn outp outn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcm rst wenlock_charge_amp

* Test capacitance of 1 fF on each summing node, driven in antiphase, for the gain per aF
vtest test 0 dc 0 ac 0.5
btest testn 0 v=-v(test)
ctestp test sp 1f
ctestn testn sn 1f

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.control
* Power up the closed loop and load the deck with its node voltages, because .op alone
* settles where the servo's sinks are off and the summing nodes sit far below vcm. Newton stops
* at reltol 1e-2, because only Rf's femtoamperes hold the outputs' difference at DC, and rounding
* moves it by more than 1e-3 from one iteration to the next.
shell python3 $ROOT/benches/live_op.py run.sp --reltol 1e-2
source live.sp
* Newton from the nodesets alone, as live.sp's options ask: no transient operating point either,
* which ngspice would try next, for over a minute, wherever Newton fails
optran 1 0 0 0 0 0
op

* Refuse an operating point that the servo does not hold
let sum_error_mv = 1000 * ((v(sp) + v(sn)) / 2 - (v(outp) + v(outn)) / 2)
let out_dm_mv = 1000 * (v(outn) - v(outp))
print sum_error_mv out_dm_mv
let held = abs(sum_error_mv) lt 30
set held_stored = "$&held"

* Gain: volts of outn - outp per aF of C+ - C- at the excitation amplitude
ac lin 1 25k 25k
let gain_v_af = vexc * mag(v(outn) - v(outp)) / 1000
let gain_uv_af = gain_v_af * 1e6
set gain_stored = "$&gain_v_af"

* Noise density at 25 kHz, referred to the sensor
noise v(outn,outp) vtest lin 1 25k 25k 1
setplot noise1
set filetype=ascii
write noise_spot.raw
let gain = $gain_stored
let noise_af_rthz = onoise_spectrum / gain
set noise_stored = "$&noise_af_rthz"


* Decision noise: the output noise power through the two-sample transfer 2 - 2 cos(2 pi f T),
* integrated over frequency, with the kT/C of the sampling capacitor on each side. The sampler's
* gain and the comparator's own noise are left out.
noise v(outn,outp) vtest dec 40 10 100meg 1
setplot noise2
write noise_band.raw
let gain = $gain_stored
let filter = 2 - 2 * cos(2 * pi * frequency * period_half)
let weighted = onoise_spectrum ^ 2 * filter
let points = length(frequency)
let variance = 0
let index = 1
while index lt points
  let variance = variance + 0.5 * (weighted[index] + weighted[index - 1]) * (frequency[index] - frequency[index - 1])
  let index = index + 1
end
let sampling = 2 * 1.380649e-23 * (273.15 + $temp) / sample_cap
let decision_noise_af = sqrt(variance + sampling) / gain
let gain_uv_af = gain * 1e6
let noise_af_rthz = $noise_stored
if $held_stored = 0
  echo "operating point not held by the servo: no noise figure is printed"
else
  print gain_uv_af noise_af_rthz decision_noise_af
end
.endc
.end
