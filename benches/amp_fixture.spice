* Charge amplifier surroundings

* Everything that loads the charge amplifier in the channel, held still: bias from a 1 uA reference,
* the sensor and bridge capacitors with their drives at rest, and the trim plates at vss. The sampler
* stands in as its capacitances in the tracking state (250 fF from each output to its reset level and
* 2 x 250 fF across the outputs), because with its switches and the comparator's latch the operating
* point does not converge. Its switches add a pole near 60 MHz, far above the loops' crossovers.
.subckt wenlock_amp_fixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst
+ imbalance=0 vexc=0.5

* reference current through its source impedance
iref vdd ibias 1u
rref vdd ibias 100meg

* sensor at rest, exc low and excb high
vexc exc_source vss 0
rexc exc_source rotor 1k
vexcb excb_source vss {vexc}
rexcb excb_source excb 1k
cplus rotor sp {144.96f*(1+imbalance/2)}
cminus rotor sn {144.96f*(1-imbalance/2)}
XCbp sp excb cap_cmim w=9.777u l=9.777u m=1
XCbn sn excb cap_cmim w=9.777u l=9.777u m=1

* bias, sampler, comparator and trim plates
vplate plate vss {vexc/2}
xbias vdd vss ibias rst_n vdd vcm vcmc rst ib_cmp ib_bufc ib_buff vbp vcp vcn vbn bias
csample_p outp vcmc 250f
csample_n outn vcmc 250f
csample_across outp outn 500f
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xtrim vdd vss sp sn plate plate vss vss vss vss trim_bank
xload_bufc ib_bufc ib_bufc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_buff ib_buff ib_buff vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5

* wire loads as in the channel
XWsp sp vss cparasitic C=5f
XWsn sn vss cparasitic C=5f
XWoutp outp vss cparasitic C=5f
XWoutn outn vss cparasitic C=5f
.ends wenlock_amp_fixture
