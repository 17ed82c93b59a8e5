* Trim controller in d_cosim

* clk is a digital node, driven by the bench's XSPICE clock, so that its edges set no breakpoints
* in the analog solution. The other inputs and the outputs cross at mid-supply; the library is the
* Verilator build of the RTL.
.subckt wenlock_controller clk rst_n en mod cmp pol coarse4 coarse3 coarse2 coarse1 coarse0
+ fine4 fine3 fine2 fine1 fine0 half sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en
+ done fault
abridge_in [rst_n en mod cmp] [drst_n den dmod dcmp] to_logic
actrl [clk drst_n den dmod dcmp] [dpol dc4 dc3 dc2 dc1 dc0 df4 df3 df2 df1 df0 dhalf dscp dscn dsfp dsfn
+ dcds_rst damp_rst dstrobe dcmp_en ddone dfault] null trim_ctrl
abridge_out [dpol dc4 dc3 dc2 dc1 dc0 df4 df3 df2 df1 df0 dhalf dscp dscn dsfp dsfn
+ dcds_rst damp_rst dstrobe dcmp_en ddone dfault] [pol coarse4 coarse3 coarse2 coarse1 coarse0
+ fine4 fine3 fine2 fine1 fine0 half sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en
+ done fault] to_analog
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.model trim_ctrl d_cosim simulation="$ROOT/build/cosim/trim_ctrl.so"
.ends wenlock_controller
