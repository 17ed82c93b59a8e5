* DAC buffer error at low and full codes

.param code=1
.param fine=0
.csparam code={code}

vdd vdd 0 {vdd}
vss vss 0 0
xfixture vdd vss ladder out ib wenlock_buffer_fixture code={code} fine={fine}
xbuffer vdd vss ladder out out ib dac_buffer

.include benches/buffer_fixture.spice

* Errors of a fraction of a mV need a tighter tolerance than the default
.option reltol=1e-6

.control
op
let error_mv = 1000 * (v(out) - v(ladder))
let ladder_mv = 1000 * v(ladder)
print ladder_mv error_mv

* Drain-source voltage above the model's saturation voltage, each amplifying device
let margin = vector(16)
let margin[0] = v(vdd) - v(xbuffer.vbnc) - abs(@n.xbuffer.xmpc.nsg13_lv_pmos[vdss])
let margin[1] = v(xbuffer.vbpc) - abs(@n.xbuffer.xmnc.nsg13_lv_nmos[vdss])
let margin[2] = v(vdd) - v(xbuffer.vbns) - abs(@n.xbuffer.xmps.nsg13_lv_pmos[vdss])
let margin[3] = v(vdd) - v(xbuffer.tail) - abs(@n.xbuffer.xmpt.nsg13_lv_pmos[vdss])
let margin[4] = v(xbuffer.tail) - v(xbuffer.f1) - abs(@n.xbuffer.xmp1.nsg13_lv_pmos[vdss])
let margin[5] = v(xbuffer.tail) - v(xbuffer.f2) - abs(@n.xbuffer.xmp2.nsg13_lv_pmos[vdss])
let margin[6] = v(vdd) - v(xbuffer.y1) - abs(@n.xbuffer.xmp7.nsg13_lv_pmos[vdss])
let margin[7] = v(vdd) - v(xbuffer.y2) - abs(@n.xbuffer.xmp8.nsg13_lv_pmos[vdss])
let margin[8] = v(xbuffer.y1) - v(xbuffer.x1) - abs(@n.xbuffer.xmp9.nsg13_lv_pmos[vdss])
let margin[9] = v(xbuffer.y2) - v(xbuffer.o1) - abs(@n.xbuffer.xmp10.nsg13_lv_pmos[vdss])
let margin[10] = v(xbuffer.x1) - v(xbuffer.f1) - abs(@n.xbuffer.xmn5.nsg13_lv_nmos[vdss])
let margin[11] = v(xbuffer.o1) - v(xbuffer.f2) - abs(@n.xbuffer.xmn6.nsg13_lv_nmos[vdss])
let margin[12] = v(xbuffer.f1) - abs(@n.xbuffer.xmn3.nsg13_lv_nmos[vdss])
let margin[13] = v(xbuffer.f2) - abs(@n.xbuffer.xmn4.nsg13_lv_nmos[vdss])
let margin[14] = v(out) - abs(@n.xbuffer.xmno.nsg13_lv_nmos[vdss])
let margin[15] = v(vdd) - v(out) - abs(@n.xbuffer.xmpo.nsg13_lv_pmos[vdss])
print margin
let headroom_mv = 1000 * vecmin(margin)
print headroom_mv
.endc
.end
