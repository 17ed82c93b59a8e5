* Charge amplifier surroundings

* Everything that loads the charge amplifier in the channel: bias from a 1 uA reference, the sensor
* and bridge capacitors with their drives, the trim path (both ladders at code 31 with the half step,
* their buffers and the trim bank), and the sampler and comparator, held as from R12 to R4. With running = 1
* the excitation runs at 25 kHz, and plates = 1 puts every trim plate on its buffer (the high phase).
.subckt wenlock_amp_fixture vdd vss rst_n sp sn outp outn vbp vcp vcn vbn vcm rst
+ imbalance=0 vexc=0.5 running=0 plates=0

* reference current through its source impedance
iref vdd ibias 1u
rref vdd ibias 100meg

* sensor and bridge capacitors, exc low and excb high while the excitation rests
vexc exc_source vss pulse(0 {vexc*running} 40u 20n 20n 19.98u 40u)
rexc exc_source rotor 1k
vexcb excb_source vss pulse({vexc} {vexc*(1-running)} 40u 20n 20n 19.98u 40u)
rexcb excb_source excb 1k
cplus rotor sp {144.96f*(1+imbalance/2)}
cminus rotor sn {144.96f*(1-imbalance/2)}
XCbp sp excb cap_cmim w=9.777u l=9.777u m=1
XCbn sn excb cap_cmim w=9.777u l=9.777u m=1

* bias
xbias vdd vss ibias rst_n vdd vcm vcmc rst ib_cmp ib_bufc ib_buff vbp vcp vcn vbn vcmc bias

* sampler held at vcmc, its state from R12 to R4, and the comparator's input pair behind it
* The comparator stands in as its input capacitance, because its latch keeps the operating point
* of the small-signal benches from converging.
xcds vss outp outn vcmc vdd fa fb cds
ccmp_p fa vss 10.6f
ccmp_n fb vss 10.6f
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* trim path at full scale
vref_source vref_in vss {vexc}
rref_line vref_in vref 100
XCref vref vss cap_cmim w=36.5u l=36.5u m=1
vplates plates_on vss {plates*vdd}
xdac_coarse vdd vss vref vdd vdd vdd vdd vdd vss ladder_coarse r2r_dac
xdac_fine vdd vss vref vdd vdd vdd vdd vdd vdd ladder_fine r2r_dac
xbuffer_coarse vdd vss ladder_coarse vc vc ib_bufc dac_buffer
xbuffer_fine vdd vss ladder_fine vf vf ib_buff dac_buffer
xtrim vdd vss sp sn vc vf plates_on plates_on plates_on plates_on trim_bank

* wire loads as in the channel
XWsp sp vss cparasitic C=5f
XWsn sn vss cparasitic C=5f
XWoutp outp vss cparasitic C=5f
XWoutn outn vss cparasitic C=5f
XWvc vc vss cparasitic C=5f
XWvf vf vss cparasitic C=5f
.ends wenlock_amp_fixture
