* Channel blocks for the real-number model

.param vexc=0.5
.param reset_at=18.75u

* Supplies ramp up in 10 us; references through their source impedances
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vref vref_source 0 {vexc}
rref vref_source vref 100
iref vdd_ref ibias 1u
vdd_ref vdd_ref 0 pwl(0 0 10u {vdd})
rshunt vdd_ref ibias 100meg

* Power-on reset
vrst rst_source 0 pwl(0 0 {reset_at} 0 {reset_at+5n} {vdd})
rrst rst_source rst_n 100

* Sampler held in reset and comparator powered down, as after calibration
vcds_rst cds_rst_source 0 pwl(0 0 10u {vdd})
rcds_rst cds_rst_source cds_rst 100
vstrobe strobe 0 0
vcmp_en cmp_en 0 0
vsel_cn sel_cn 0 0
vsel_fn sel_fn 0 0

* Excitation, Cf reset, codes, plate enables and acceleration of every frame
.include model_codes.spice

xsensor rotor sp sn acc wenlock_sensor imbalance=0

xchannel vdd vss vref ibias excb mod rst_n sp sn outp outn cmp
+ coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 half
+ sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en wenlock_channel

.include benches/sensor.spice
.include netlist/wenlock_charge_amp.spice
.include netlist/wenlock_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The same integration and tolerances as the calibration deck, for the reasons in the design
* notes (CPU time of the sign-off)
.option method=trap reltol=1e-4 abstol=1e-14 trtol=20

* The operating point of the channel does not converge, so the supplies ramp from zero.
.tran 0.5u {stop_at} uic

.control
save v(outp) v(outn) v(mod)
run
set wr_vecnames
set wr_singlescale
wrdata model_blocks.txt v(outp) v(outn) v(mod)
.endc
.end
