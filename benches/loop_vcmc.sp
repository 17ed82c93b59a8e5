* Sampler reference follower loop gain

.param reset=1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
rshunt vdd ibias 100meg

* Bias cell calibrating: comparator powered, reset released
xbias vdd vss ibias vdd vdd vcm vcmc rst ib_cmp ib_bufc ib_buff vbp vcp vcn vbn vcmc_sense bias
xload_cmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xload_bufc ib_bufc ib_bufc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_buff ib_buff ib_buff vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5

* Break the loop between the follower's output and its feedback input
lbreak vcmc vcmc_sense 1e9
cinject test vcmc_sense 1
vtest test 0 dc 0 ac 1

* Sampler load: the cds cell on the amplifier's band-limited outputs, its reset tying the
* comparator side to vcmc from R12 to R4 (reset = 1), and the comparator's input capacitance
vreset reset_source vss {vdd*reset}
rreset reset_source reset_gate 100
xcds vss outp outn vcmc reset_gate side_p side_n cds
ccmp_p side_p vss 10.6f
ccmp_n side_n vss 10.6f
XCout_p outp vss cap_cmim w=38.25u l=38.25u m=1
XCout_n outn vss cap_cmim w=38.25u l=38.25u m=1
XWside_p side_p vss cparasitic C=2f
XWside_n side_n vss cparasitic C=2f
XWvcmc vcmc vss cparasitic C=5f

* The output capacitors hold the amplifier's output level for DC alone.
vout_p outp_source vss 0.5
vout_n outn_source vss 0.5
rout_p outp_source outp 1meg
rout_n outn_source outn 1meg

* An open reset leaves each sampling node on leakage alone, so the operating point starts from a guess.
.nodeset v(side_p)=0.4 v(side_n)=0.4 v(vcmc)=0.4 v(vcmc_sense)=0.4
.option itl1=1000 gminsteps=50 srcsteps=50

.control
ac dec 20 10 100meg
let loop = -v(vcmc) / v(vcmc_sense)
let magnitude = db(loop)
let phase = 180 * cph(loop) / pi
meas ac dc_gain_db find magnitude at=100
meas ac unity_hz when magnitude=0
meas ac phase_unity find phase when magnitude=0
* Fold the phase into (-360, 0] degrees, because the continuous phase can start a turn up
let pm_deg = 180 + phase_unity - 360 * floor((phase_unity + 360) / 360)
print dc_gain_db unity_hz pm_deg
.endc
.end
