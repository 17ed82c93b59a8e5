* C/V gain after trim

.param vexc=0.5
.param flip_at=260u
.param stop_at=500u

* Supplies ramp up in 10 us; references through their source impedances
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vref vref_source 0 {vexc}
rref vref_source vref 100
iref vdd_ref ibias 1u
vdd_ref vdd_ref 0 pwl(0 0 10u {vdd})
rshunt vdd_ref ibias 100meg

* Excitation and its logic copy, as in the calibration bench
vmod mod_source 0 pulse(0 {vdd} 21.25u 5n 5n 19.995u 40u)
rmod mod_source mod 100
vexc exc_source 0 pulse(0 {vexc} 21.25u 20n 20n 19.98u 40u)
rexc exc_source rotor 1k
vexcb excb_source 0 pulse({vexc} 0 21.25u 20n 20n 19.98u 40u)
rexcb excb_source excb 1k
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100

* Cf reset from R12 to R13 of every frame, as the controller keeps it after done
vamp_rst amp_rst_source 0 pulse(0 {vdd} 52.5u 5n 5n 2.495u 40u)
ramp_rst amp_rst_source amp_rst 100

* Codes as a finished calibration at zero imbalance leaves them: half step on the sn side,
* sampler in reset and comparator off
vlow low 0 0
vhigh high_source 0 {vdd}
rhigh high_source high 100

* Sensor at -1 g, then +1 g
vacc acc 0 pwl(0 -1 {flip_at} -1 {flip_at+1u} 1)
xsensor rotor sp sn acc wenlock_sensor imbalance=0

xchannel vdd vss vref ibias excb mod rst_n sp sn outp outn cmp
+ low low low low low low low low low low high
+ low low low high high amp_rst low low wenlock_channel

.include benches/sensor.spice
.include netlist/wenlock_charge_amp.spice
.include netlist/wenlock_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4 abstol=1e-14
.tran 1u {stop_at} uic

.control
save v(outp) v(outn) v(mod) v(acc) v(vdd) v(vref) v(ibias) i(vdd) i(vref)
run
set wr_vecnames
set wr_singlescale
wrdata gain.txt v(outp) v(outn) v(mod) v(acc) v(vdd) v(vref) v(ibias) i(vdd) i(vref)
.endc
.end
