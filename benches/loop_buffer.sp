* DAC buffer loop gain in unity gain

.param code=31
.param fine=0

vdd vdd 0 {vdd}
vss vss 0 0
xfixture vdd vss ladder out ib wenlock_buffer_fixture code={code} fine={fine}
xbuffer vdd vss ladder feedback out ib dac_buffer

* Break the loop between the output and the inverting input
lbreak out feedback 1e9
cinject test feedback 1
vtest test 0 dc 0 ac 1

.include benches/buffer_fixture.spice

.control
ac dec 20 10 100meg
let loop = -v(out) / v(feedback)
let magnitude = db(loop)
let phase = 180 * cph(loop) / pi
meas ac dc_gain_db find magnitude at=100
meas ac unity_hz when magnitude=0
meas ac phase_unity find phase when magnitude=0
* Fold the phase into (-360, 0] degrees, because the continuous phase can start a turn up
let pm_deg = 180 + phase_unity - 360 * floor((phase_unity + 360) / 360)
print dc_gain_db unity_hz pm_deg
.endc
.end
