* Charge amplifier holding its operating point

.param stop_at=50.04m

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture running=1
xamp sp sn outp outn outp outn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcm rst wenlock_charge_amp

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

* The excitation edges set the time step; between them the circuit moves slowly.
.option method=gear reltol=1e-4
.save v(sp) v(sn) v(outp) v(outn) v(vcm)
.tran 10u {stop_at} 0 10u uic

.control
run

* Average each quantity over one excitation period
let sum_cm = (v(sp) + v(sn)) / 2
let sum_dm = v(sp) - v(sn)
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outn) - v(outp)
let sum_error = sum_cm - v(vcm)
meas tran sum_cm_early avg sum_cm from=1m to=1.04m
meas tran sum_cm_late avg sum_cm from=50m to=50.04m
meas tran sum_dm_early avg sum_dm from=1m to=1.04m
meas tran sum_dm_late avg sum_dm from=50m to=50.04m
meas tran out_cm_early avg out_cm from=1m to=1.04m
meas tran out_cm_late avg out_cm from=50m to=50.04m
meas tran out_dm_early avg out_dm from=1m to=1.04m
meas tran out_dm_late avg out_dm from=50m to=50.04m
meas tran sum_vcm_late avg sum_error from=50m to=50.04m

* Report drifts in mV
let sum_cm_drift_mv = 1000 * (sum_cm_late - sum_cm_early)
let sum_dm_drift_mv = 1000 * (sum_dm_late - sum_dm_early)
let out_cm_drift_mv = 1000 * (out_cm_late - out_cm_early)
let out_dm_drift_mv = 1000 * (out_dm_late - out_dm_early)
let sum_vcm_mv = 1000 * sum_vcm_late
print sum_cm_drift_mv sum_dm_drift_mv out_cm_drift_mv out_dm_drift_mv sum_vcm_mv
.endc
.end
