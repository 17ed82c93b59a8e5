* DAC buffer error at low and full codes

.param code=1
.csparam code={code}

vdd vdd 0 {vdd}
vss vss 0 0
xfixture vdd vss ladder out ib wenlock_buffer_fixture code={code}
xbuffer vdd vss ladder out out ib dac_buffer

.include benches/buffer_fixture.spice

* Errors of a fraction of a mV need a tighter tolerance than the default
.option reltol=1e-6

.control
op
let error_mv = 1000 * (v(out) - v(ladder))
let ladder_mv = 1000 * v(ladder)
print ladder_mv error_mv
.endc
.end
