* Charge amplifier holding its operating point

.param stop_at=50.04m
.param vexc=0.5

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 100
xamp sp sn outp outn outp outn outp outn tail tail vdd vss vbp vcp vcn vbn vcm vcm rst wenlock_charge_amp

* Cf reset from R12 to R13 of every frame after the power-on reset, through the channel's gate,
* as the controller keeps it after done
vamp_rst amp_rst_source 0 pulse(0 {vdd} 71.25u 5n 5n 2.495u 40u)
ramp_rst amp_rst_source amp_rst 100
xreset_or amp_rst_n amp_rst rst_n vdd vss sg13g2_nor2b_1

* Bias from a 1 uA reference through its source impedance
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd vss ibias amp_rst_n vdd vcm vcmc rst ib_cmp ib_bufc ib_buff vbp vcp vcn vbn vcmc bias
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xload_bufc ib_bufc ib_bufc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_buff ib_buff ib_buff vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5

* Sensor and bridge capacitors with the excitation running at 25 kHz
vexc exc_source vss pulse(0 {vexc} 40u 20n 20n 19.98u 40u)
rexc exc_source rotor 1k
vexcb excb_source vss pulse({vexc} 0 40u 20n 20n 19.98u 40u)
rexcb excb_source excb 1k
cplus rotor sp 144.96f
cminus rotor sn 144.96f
XCbp sp excb cap_cmim w=9.777u l=9.777u m=1
XCbn sn excb cap_cmim w=9.777u l=9.777u m=1

* Trim plates at vss after a calibration at zero imbalance, and the sampler resting in reset
* The ladders and buffers stay out, because no plate moves and they only slow the 50 ms run.
xtrim vdd vss sp sn vss vss vss vss vss vss trim_bank
xcds vss outp outn vcmc vdd fa fb cds

* Wire loads as in the channel
XWsp sp vss cparasitic C=5f
XWsn sn vss cparasitic C=5f
XWoutp outp vss cparasitic C=5f
XWoutn outn vss cparasitic C=5f

.include netlist/wenlock_charge_amp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The excitation and reset edges set the time step; between them the circuit moves slowly.
* Trapezoidal integration at a truncation error tolerance of 20 halves the run time that the
* per-frame reset costs with gear, with the drifts within 0.01 mV of gear's at tt.
.option method=trap reltol=1e-4 trtol=20
.save v(sp) v(sn) v(outp) v(outn) v(vcm)
.tran 10u {stop_at} 0 10u uic

.control
run

* Average each quantity over one excitation period
let sum_cm = (v(sp) + v(sn)) / 2
let sum_dm = v(sp) - v(sn)
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outn) - v(outp)
let sum_out = sum_cm - out_cm
meas tran sum_cm_early avg sum_cm from=1m to=1.04m
meas tran sum_cm_late avg sum_cm from=50m to=50.04m
meas tran sum_dm_early avg sum_dm from=1m to=1.04m
meas tran sum_dm_late avg sum_dm from=50m to=50.04m
meas tran out_cm_early avg out_cm from=1m to=1.04m
meas tran out_cm_late avg out_cm from=50m to=50.04m
meas tran out_dm_early avg out_dm from=1m to=1.04m
meas tran out_dm_late avg out_dm from=50m to=50.04m
meas tran sum_out_late avg sum_out from=50m to=50.04m

* Report drifts in mV
let sum_cm_drift_mv = 1000 * (sum_cm_late - sum_cm_early)
let sum_dm_drift_mv = 1000 * (sum_dm_late - sum_dm_early)
let out_cm_drift_mv = 1000 * (out_cm_late - out_cm_early)
let out_dm_drift_mv = 1000 * (out_dm_late - out_dm_early)
let sum_out_mv = 1000 * sum_out_late
print sum_cm_drift_mv sum_dm_drift_mv out_cm_drift_mv out_dm_drift_mv sum_out_mv
.endc
.end
