* Input common-mode servo loop gain

vdd vdd 0 {vdd}
vss vss 0 0

* Power-on reset, released at 20 us in the power-up and open at the operating point
vrst rst_source 0 dc {vdd} pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture
xamp sp sn outp outn outp outn outp outn tail sense vdd vss vbp vcp vcn vbn vcm vcm rst
+ wenlock_charge_amp

* Break the loop at the servo's sense input: DC through the inductor, the test signal through the capacitor
lbreak tail sense 1e9
cinject test sense 1
vtest test 0 dc 0 ac 1

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.control
* Power up the closed loop and load the deck with its node voltages, because .op alone
* settles where the servo's sinks are off and the summing nodes sit far below vcm. Newton stops
* at reltol 1e-2, because only Rf's femtoamperes hold the outputs' difference at DC.
shell python3 $ROOT/benches/live_op.py run.sp --reltol 1e-2 --close lbreak --remove cinject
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

ac dec 20 0.01 10meg
let loop = -v(tail) / v(sense)
let magnitude = db(loop)
let phase = 180 * cph(loop) / pi
meas ac dc_gain_db find magnitude at=0.1
meas ac unity_hz when magnitude=0
meas ac phase_unity find phase when magnitude=0
* Fold the phase into (-360, 0] degrees, because the continuous phase can start a turn up
let pm_deg = 180 + phase_unity - 360 * floor((phase_unity + 360) / 360)
if $held_stored = 0
  echo "operating point not held by the servo: no phase margin is printed"
else
  print dc_gain_db unity_hz pm_deg
end
.endc
.end
