* Comparator input offset

.param vcm=0.4
.param span=10m
.param ramp_time=400u
.csparam span={span}
.csparam ramp_time={ramp_time}
.csparam half_supply={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
ibias_cmp ib 0 0.5u
ven en_source 0 {vdd}
ren en_source cmp_en 100

* Slow differential ramp from -span to +span around vcm, through the sampler's impedance
vramp ramp 0 pwl(0 {-span} {ramp_time} {span})
binp inp_source 0 v={vcm}+v(ramp)/2
binn inn_source 0 v={vcm}-v(ramp)/2
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp 0 300f
cinn inn 0 300f

* Strobe every 2.5 us, high for 1.25 us
vstrobe strobe_source 0 pulse(0 {vdd} 2u 5n 5n 1.245u 2.5u)
rstrobe strobe_source strobe 100

xcmp vdd vss inp inn strobe cmp_en ib out comparator

.option method=gear reltol=1e-4
* Steps of up to 100 ns between the strobe edges: at 250 ns one seed stopped with a time step too
* small (design notes, CPU time of the sign-off)
.tran 20n {ramp_time} 0 100n

.control
* Stop at the first high decision, which is all that the offset needs. On the extracted
* comparator some seeds stall with a time step too small at later decisions, at larger overdrive.
let settled_high = 1.8 * $&half_supply
stop when v(out) > $&settled_high
run
* The first decision that comes out high marks the offset
meas tran flip when v(out)=half_supply rise=1
let offset_mv = 1000 * (-span + 2 * span * flip / ramp_time)
print offset_mv
.endc
.end
