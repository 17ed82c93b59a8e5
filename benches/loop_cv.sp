* Charge-amplifier differential loop gain

vdd vdd 0 {vdd}
vss vss 0 0
* Power-on reset, released at 20 us in the power-up and open at the operating point
vrst rst_source 0 dc {vdd} pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture
xamp sp sn outp outn fbp fbn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcm rst wenlock_charge_amp

* Break the loop at the output end of the feedback networks: DC through the inductors,
* the test signal through the capacitors
lbreakp outp fbp 1e9
lbreakn outn fbn 1e9
cinjectp testp fbp 1
cinjectn testn fbn 1
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac -0.5

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.control
* Power up the closed loop and load the deck with its node voltages, because .op alone
* settles where the servo's sinks are off and the summing nodes sit far below vcm. Newton stops
* at reltol 1e-2, because only Rf's femtoamperes hold the outputs' difference at DC, and rounding
* moves it by more than 1e-3 from one iteration to the next.
shell python3 $ROOT/benches/live_op.py run.sp --reltol 1e-2 --close lbreakp --close lbreakn --remove cinjectp --remove cinjectn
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

ac dec 20 10 100meg
let loop = -(v(outn) - v(outp)) / (v(fbn) - v(fbp))
let magnitude = db(loop)
let phase = 180 * cph(loop) / pi
meas ac dc_gain_db find magnitude at=100
meas ac unity_hz when magnitude=0
meas ac phase_unity find phase when magnitude=0
* Fold the phase into (-360, 0] degrees, because the continuous phase can start a turn up
let pm_deg = 180 + phase_unity - 360 * floor((phase_unity + 360) / 360)
if $held_stored = 0
  echo "operating point not held by the servo: no phase margin is printed"
else
  print dc_gain_db unity_hz pm_deg
  set wr_vecnames
  set wr_singlescale
  wrdata loop_gain.txt magnitude phase
end
.endc
.end
