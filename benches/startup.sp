* Power-on settling of the charge amplifier

.param band=10m
.param stop_at=200u
.csparam band={band}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xfixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst wenlock_amp_fixture
xamp sp sn outp outn outp outn outp outn vdd vss vbp vcp vcn vbn vcm rst wenlock_charge_amp

.include benches/amp_fixture.spice
.include netlist/wenlock_charge_amp.spice

.option method=gear abstol=1e-14
.tran 0.1u {stop_at} uic

.control
run
* Settled once the output common mode sits at vcm and the summing nodes at the outputs
let output_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sp) + v(sn)) / 2
let error_out = abs(output_cm - v(vcm))
let error_sum = abs(sum_cm - output_cm)
let error = (error_out + error_sum + abs(error_out - error_sum)) / 2
meas tran last_out when error=band cross=last
let settle_us = last_out * 1e6
meas tran final_output_cm find output_cm at=190u
meas tran final_vcm find v(vcm) at=190u
print settle_us final_output_cm final_vcm
.endc
.end
