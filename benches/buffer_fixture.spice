* Trim DAC and buffer surroundings

* The ladder at a code, the bias cell's sink, and the plates of one side hung on the output.
* fine = 0 selects the coarse range (C1 plate), fine = 1 the fine range (C2 plate, half step on).
.subckt wenlock_buffer_fixture vdd vss ladder out ib_buffer code=31 fine=0 vexc=0.5
vref vref_source vss {vexc}
rref vref_source vref 100
iref vdd ibias 1u
rshunt vdd ibias 100meg

* code bits through the controller's source impedance
vb4 b4_source vss {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3_source vss {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2_source vss {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1_source vss {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0_source vss {vdd*(code-2*floor(code/2))}
vh h_source vss {vdd*fine}
rb4 b4_source b4 100
rb3 b3_source b3 100
rb2 b2_source b2 100
rb1 b1_source b1 100
rb0 b0_source b0 100
rh h_source h 100
xdac vdd vss vref b4 b3 b2 b1 b0 h ladder r2r_dac

xbias vdd vss ibias vdd vss vcm vcmc rst ib_cmp ib_buffer ib_spare vbp vcp vcn vbn vcmc bias
xload_spare ib_spare ib_spare vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* Both plate inputs sit on the output and the enables pick the range, so the other range's
* plate rests at vss and only its off switch loads the output.
ven_coarse en_coarse vss {vdd*(1-fine)}
ven_fine en_fine vss {vdd*fine}
xtrim vdd vss sp sn out out en_coarse vss en_fine vss trim_bank
vsp sp vss 0.4
vsn sn vss 0.4
XWout out vss cparasitic C=5f
.ends wenlock_buffer_fixture
