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

* Settled once the output common mode sits at vcm and the summing nodes at the outputs
let output_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sp) + v(sn)) / 2
let error_out = abs(output_cm - v(vcm))
let error_sum = abs(sum_cm - output_cm)
let error = (error_out + error_sum + abs(error_out - error_sum)) / 2

* Take the last entry into the band; a run that ends outside it has not settled
meas tran final_error find error at=stop_at
meas tran last_entry when error=band fall=last
let settle_us = last_entry * 1e6
if final_error > band
  let settle_us = stop_at * 1e6
end
meas tran sum_cm_100u find sum_cm at=100u
meas tran vcm_100u find v(vcm) at=100u
let sum_vcm_mv = 1000 * (sum_cm_100u - vcm_100u)
print settle_us sum_vcm_mv final_error
.endc
.end
