* Two-sample cds and comparator

.param drift=200
.param small=0.1
.param large=0.76
.param level=0.2
.csparam small={small}
.csparam level={level}
.csparam half_supply={vdd/2}

* Supply, reference current and enables through their source impedances
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
rshunt vdd ibias 100meg
ven en_source 0 {vdd}
ren en_source cmp_en 100
vrst_n rst_n_source 0 {vdd}
rrst_n rst_n_source rst_n 100

* Bias cell: vcm, vcmc and the comparator's current, with the buffers' bias legs loaded
xbias vdd vss ibias rst_n cmp_en vcm vcmc amp_reset ib_cmp ib_bufc ib_buff vbp vcp vcn vbn vcmc bias
xload_bufc ib_bufc ib_bufc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5
xload_buff ib_buff ib_buff vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=5

* Differential output outn - outp around vcm, drifting at {drift} V/s throughout
* Frames start as mod rises at 40 us and every 40 us after. The high level lies +small, -small,
* +large, -large and +small above the low level in frames 1 to 5; frames 6 and 7 have no step,
* and the level rises by {level} at R13 of frame 6, while the sampler is in reset.
vstep step 0 pwl(0 0 40u 0 41u {small} 60u {small} 61u 0 80u 0 81u {-small} 100u {-small} 101u 0
+ 120u 0 121u {large} 140u {large} 141u 0 160u 0 161u {-large} 180u {-large} 181u 0
+ 200u 0 201u {small} 220u {small} 221u 0 273.75u 0 274.75u {level})
bdifference difference 0 v=v(step)+{drift}*time
boutn outn_source 0 v=v(vcm)+v(difference)/2
boutp outp_source 0 v=v(vcm)-v(difference)/2
routn outn_source outn 10k
routp outp_source outp 10k
cloadn outn 0 2.2p
cloadp outp 0 2.2p

* Sampler reset closed from R12 to R4, strobe from R11 to R13, through 100 ohm with 5 ns edges
vrst rst_source 0 pulse({vdd} 0 51.25u 5n 5n 19.995u 40u)
vstrobe strobe_source 0 pulse(0 {vdd} 68.75u 5n 5n 4.995u 40u)
rrst rst_source rst 100
rstrobe strobe_source strobe 100

xcds vss outp outn vcmc rst fa fb cds
xcmp vdd vss fa fb strobe cmp_en ib_cmp cmp comparator
XWfa fa vss cparasitic C=2f
XWfb fb vss cparasitic C=2f

.option method=gear reltol=1e-4
.tran 20n 315u

.control
save v(fa) v(fb) v(cmp) v(outp) v(outn) v(vcm) v(vcmc) v(rst) v(strobe)
run

* Read fa - fb just before each strobe and the decision just before R12
meas tran fa1 find v(fa) at=68.7u
meas tran fb1 find v(fb) at=68.7u
meas tran fa2 find v(fa) at=108.7u
meas tran fb2 find v(fb) at=108.7u
meas tran fa6 find v(fa) at=268.7u
meas tran fb6 find v(fb) at=268.7u
meas tran fa7 find v(fa) at=308.7u
meas tran fb7 find v(fb) at=308.7u
meas tran cmp1 find v(cmp) at=71.2u
meas tran cmp2 find v(cmp) at=111.2u
meas tran cmp3 find v(cmp) at=151.2u
meas tran cmp4 find v(cmp) at=191.2u
meas tran cmp5 find v(cmp) at=231.2u
meas tran swing_high max v(fa) from=120u to=149u
meas tran swing_low min v(fa) from=160u to=189u
meas tran vcmc_level find v(vcmc) at=268.7u
meas tran vcm_level find v(vcm) at=268.7u

* Gain from the two small frames, offset from their mean, baseline from frames 6 and 7,
* which drift alike
let first = fa1 - fb1
let second = fa2 - fb2
let cds_gain = (first - second) / (2 * small)
let cds_offset_mv = 1000 * (first + second) / 2
let baseline_leak = abs((fa7 - fb7) - (fa6 - fb6)) / level
let sign_errors = (cmp1 lt half_supply) + (cmp2 gt half_supply) + (cmp3 lt half_supply) + (cmp4 gt half_supply) + (cmp5 lt half_supply)
let swing_mv = 1000 * (swing_high - swing_low) / 2
print cds_gain cds_offset_mv sign_errors baseline_leak swing_mv vcmc_level vcm_level
.endc
.end
