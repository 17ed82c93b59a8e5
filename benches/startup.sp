* Power-on settling of the charge amplifier

.param band=10m
.param stop_at=1m
.param target_offset=0
.csparam band={band}
.csparam stop_at={stop_at}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture
xamp sp sn outp outn outp outn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcms rst wenlock_charge_amp

* The servo's target apart from the CMFB's, as mismatch between the two could place it
vtarget vcms vcm {target_offset}

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.option method=gear abstol=1e-14
.save v(sp) v(sn) v(outp) v(outn) v(vcm)
.tran 0.2u {stop_at} 0 2u uic

.control
run

* Settled once the output common mode and the summing nodes stay within the band of their final values
let output_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sp) + v(sn)) / 2
meas tran output_final avg output_cm from={stop_at-100u} to=stop_at
meas tran sum_final avg sum_cm from={stop_at-100u} to=stop_at
let error_out = abs(output_cm - output_final)
let error_sum = abs(sum_cm - sum_final)
let error = (error_out + error_sum + abs(error_out - error_sum)) / 2

* Take the last entry into the band; a run whose last 200 us leave it has not settled
meas tran late_error max error from={stop_at-200u} to=stop_at
meas tran last_entry when error=band fall=last
let settle_us = last_entry * 1e6
if late_error > band
  let settle_us = stop_at * 1e6
end

* Summing nodes at 100 us against their settled level, and the servo's offset from the outputs
meas tran sum_cm_100u find sum_cm at=100u
let sum_step_mv = 1000 * (sum_cm_100u - sum_final)
let sum_out_mv = 1000 * (sum_final - output_final)
print settle_us sum_step_mv sum_out_mv late_error
.endc
.end
