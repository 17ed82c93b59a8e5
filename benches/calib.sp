* Whole-channel calibration

.param imbalance=0
.param vexc=0.5
.param reset_at=18.75u
.param enable_at=58.75u
* en rises 17.5 us into a low phase of mod, after that frame's R12, so the controller arms at the
* next R12 and takes its eleventh decision eleven periods later: done rises at R12, 473.75 us
* after en, whatever the imbalance. step_measure.py skips the first two frames after done and
* reads the residual from the two that follow. The 1 g step comes at the second one's low sample,
* in a low phase, where the rotor moves no charge, so the next two frames give the gain at once.
* The run stops 1 us after the second of them.
.param done_at={enable_at+473.75u}
.param accel_at={done_at+157.5u}
.param stop_at={accel_at+81u}

* Supplies ramp up in 10 us; references through their source impedances
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vref vref_source 0 {vexc}
rref vref_source vref 100
iref vdd_ref ibias 1u
vdd_ref vdd_ref 0 pwl(0 0 10u {vdd})
rshunt vdd_ref ibias 100meg

* Clock 400 kHz, rising at 0 and every 2.5 us; mod, exc and excb change on falling clock edges,
* 16 clocks a frame. The clock is digital and reaches only the controller, so its edges set no
* breakpoints in the analog solution (design notes, CPU time of the sign-off).
vclk_rate clk_rate 0 1
aclk clk_rate clk clock_400k
.model clock_400k d_osc(cntl_array=[0 1] freq_array=[400k 400k] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
vmod mod_source 0 pulse(0 {vdd} 21.25u 5n 5n 19.995u 40u)
rmod mod_source mod 100
vexc exc_source 0 pulse(0 {vexc} 21.25u 20n 20n 19.98u 40u)
rexc exc_source rotor 1k
vexcb excb_source 0 pulse({vexc} 0 21.25u 20n 20n 19.98u 40u)
rexcb excb_source excb 1k

* Power-on reset, enable once the amplifier has settled
* Both change on falling clock edges, half a clock from the edges on which the controller acts.
vrst rst_source 0 pwl(0 0 {reset_at} 0 {reset_at+5n} {vdd})
rrst rst_source rst_n 100
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd})
ren en_source en 100

* Sensor, with 1 g applied once the residual has been read
vacc acc 0 pwl(0 0 {accel_at} 0 {accel_at+1u} 1)
xsensor rotor sp sn acc wenlock_sensor imbalance={imbalance}

* Channel and controller
xchannel vdd vss vref ibias excb mod rst_n sp sn outp outn cmp
+ coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 half
+ sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en wenlock_channel
xcontroller clk rst_n en mod cmp pol coarse4 coarse3 coarse2 coarse1 coarse0
+ fine4 fine3 fine2 fine1 fine0 half sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en
+ done fault wenlock_controller


.include benches/sensor.spice
.include benches/controller.spice
.include netlist/wenlock_charge_amp.spice
.include netlist/wenlock_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The summing nodes carry pA of gate leakage, so abstol sits well below it. Trapezoidal integration
* at a truncation error tolerance of 20 (xtrtol, because the controller is event-driven) cuts the
* time points by a third; reltol stays at 1e-4, because at 1e-3 decisions near a tie moved
* (design notes, CPU time of the sign-off).
.option method=trap reltol=1e-4 abstol=1e-14
.option xtrtol=20

* Start from power-up: the operating point of the whole channel with its 50 GOhm summing nodes
* does not converge, so the supplies ramp from zero instead. With steps of up to 1 us two runs
* stopped with a time step too small while a DAC settled, so the step is capped at 0.5 us.
.tran 0.5u {stop_at} uic

.control
save v(outp) v(outn) v(mod) v(en) v(done) v(acc) v(vdd) v(vref) v(ibias) i(vdd) i(vref) v(cmp) v(strobe)
+ v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(half) v(pol)
run
set wr_vecnames
set wr_singlescale
wrdata calib.txt v(outp) v(outn) v(mod) v(en) v(done) v(acc) v(vdd) v(vref) v(ibias) i(vdd) i(vref)
* Wall time of the run (ngspice names it elapsed) and its CPU time, for the README's benchmarks
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
