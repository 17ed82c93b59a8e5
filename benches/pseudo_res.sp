* Feedback time constant after reset

.param step_at=40u
.param early=60u
.param late=545u
.param amplitude=0
.csparam early={early}
.csparam late={late}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture
xamp sp sn outp outn outp outn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcm rst wenlock_charge_amp

* Differential charge step of 0.25 fC a side, run against a run without it
* The first reading waits 20 us after the step, because at slow_cold the step is still 1 % short
* of its settled level 5 us after it.
vstep step 0 pwl(0 0 {step_at} 0 {step_at+0.1u} {amplitude})
bstep stepn 0 v=-v(step)
cstepp step sp 1f
cstepn stepn sn 1f

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.option method=gear abstol=1e-14
.tran 0.5u {late} uic

.control
* Run without and with the step, so that leakage drift cancels
run
let difference = v(outn) - v(outp)
meas tran first_rest find difference at=early
meas tran second_rest find difference at=late
set first_rest_stored = "$&first_rest"
set second_rest_stored = "$&second_rest"
alterparam amplitude=0.25
reset
run
let difference = v(outn) - v(outp)
meas tran first_step find difference at=early
meas tran second_step find difference at=late
let first = first_step - $first_rest_stored
let second = second_step - $second_rest_stored
* A change under 1 % either way is below what 500 us resolve, so the figure is then a lower bound
* of 50 ms. A step that grows by more stays negative.
let decay = ln(first / second)
if abs(decay) < 0.01
  let decay = 0.01
end
let tau_ms = 1000 * (late - early) / decay
print first second tau_ms
.endc
.end
