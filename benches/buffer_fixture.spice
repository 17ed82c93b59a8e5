* Trim DAC and buffer surroundings

* The ladder at a code, the bias cell's sink, and the coarse plates of one side hung on the output.
.subckt wenlock_buffer_fixture vdd vss ladder out ib_buffer code=31 vexc=0.5
vref vref_source vss {vexc}
rref vref_source vref 100
iref vdd ibias 1u
rshunt vdd ibias 100meg
vb4 b4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 vss {vdd*(code-2*floor(code/2))}
xdac vdd vss vref b4 b3 b2 b1 b0 vss ladder r2r_dac
xbias vdd vss ibias vdd vss vcm vcmc rst ib_cmp ib_buffer ib_spare vbp vcp vcn vbn bias
xload_spare ib_spare ib_spare vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xtrim vdd vss sp sn out out vdd vss vss vss trim_bank
vsp sp vss 0.4
vsn sn vss 0.4
XWout out vss cparasitic C=5f
.ends wenlock_buffer_fixture
