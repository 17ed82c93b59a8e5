* Three-sample cds and comparator

.param vcm=0.4
.param drift=200
.param small=0.1
.param large=0.76
.param baseline=50m
.csparam baseline={baseline}
.csparam small={small}
.csparam half_supply={vdd/2}

* Supply and comparator bias
vdd vdd 0 {vdd}
vss vss 0 0
vcmc vcmc_source 0 {vcm}
rcmc vcmc_source vcmc 10k
ibias_cmp ib 0 0.5u

* Differential output: frames at 40, 80, 120 and 160 us whose high level lies +small, -small, +large
* and -large above the low level, on a baseline that drifts at {drift} V/s, then a frame at 200 us
* with no step on a baseline raised by {baseline}
vstep step 0 pwl(0 0 40u 0 41u {small} 60u {small} 61u 0 80u 0 81u {-small} 100u {-small} 101u 0
+ 120u 0 121u {large} 140u {large} 141u 0 160u 0 161u {-large} 180u {-large} 181u 0
+ 185u 0 186u {baseline})
bdifference difference 0 v=v(step)+{drift}*time
boutn outn_source 0 v={vcm}+v(difference)/2
boutp outp_source 0 v={vcm}-v(difference)/2
routn outn_source outn 10k
routp outp_source outp 10k
cloadn outn 0 2.2p
cloadp outp 0 2.2p

* Controls of four frames, as the controller drives them, through 100 ohm with 5 ns edges
vrst rst_source 0 pwl(0 {vdd} 33.75u {vdd} 33.755u 0 71.25u 0 71.255u {vdd} 73.75u {vdd} 73.755u 0
+ 111.25u 0 111.255u {vdd} 113.75u {vdd} 113.755u 0 151.25u 0 151.255u {vdd} 153.75u {vdd} 153.755u 0
+ 191.25u 0 191.255u {vdd} 193.75u {vdd} 193.755u 0 231.25u 0 231.255u {vdd})
vtrk trk_source 0 pwl(0 {vdd} 51.25u {vdd} 51.255u 0 71.25u 0 71.255u {vdd} 91.25u {vdd} 91.255u 0
+ 111.25u 0 111.255u {vdd} 131.25u {vdd} 131.255u 0 151.25u 0 151.255u {vdd} 171.25u {vdd} 171.255u 0
+ 191.25u 0 191.255u {vdd} 211.25u {vdd} 211.255u 0 231.25u 0 231.255u {vdd})
vx x_source 0 pwl(0 0 53.75u 0 53.755u {vdd} 71.25u {vdd} 71.255u 0 93.75u 0 93.755u {vdd}
+ 111.25u {vdd} 111.255u 0 133.75u 0 133.755u {vdd} 151.25u {vdd} 151.255u 0 173.75u 0 173.755u {vdd}
+ 191.25u {vdd} 191.255u 0 213.75u 0 213.755u {vdd} 231.25u {vdd} 231.255u 0)
vstrobe strobe_source 0 pwl(0 0 68.75u 0 68.755u {vdd} 73.75u {vdd} 73.755u 0 108.75u 0 108.755u {vdd}
+ 113.75u {vdd} 113.755u 0 148.75u 0 148.755u {vdd} 153.75u {vdd} 153.755u 0 188.75u 0 188.755u {vdd}
+ 193.75u {vdd} 193.755u 0 228.75u 0 228.755u {vdd} 233.75u {vdd} 233.755u 0)
ven en_source 0 {vdd}
rrst rst_source rst 100
rtrk trk_source trk 100
rx x_source x 100
rstrobe strobe_source strobe 100
ren en_source cmp_en 100

xcds vdd vss outp outn vcmc rst trk x fa fb cds
xcmp vdd vss fa fb strobe cmp_en ib cmp comparator

.option method=gear reltol=1e-4
.tran 20n 240u

.control
run
* Read the far plates just before each strobe and the decision one clock later
meas tran fa_first find v(fa) at=68.7u
meas tran fb_first find v(fb) at=68.7u
meas tran fa_second find v(fa) at=108.7u
meas tran fb_second find v(fb) at=108.7u
meas tran fa_rest find v(fa) at=228.7u
meas tran fb_rest find v(fb) at=228.7u
let first = fa_first - fb_first
let second = fa_second - fb_second
let baseline_leak = (fa_rest - fb_rest - (first + second) / 2) / baseline
meas tran cmp_first find v(cmp) at=71.2u
meas tran cmp_second find v(cmp) at=111.2u
meas tran cmp_third find v(cmp) at=151.2u
meas tran cmp_fourth find v(cmp) at=191.2u
let cds_gain = (first - second) / (4 * small)
let cds_offset_mv = 1000 * (first + second) / 2
let sign_errors = (cmp_first lt half_supply) + (cmp_second gt half_supply) + (cmp_third lt half_supply) + (cmp_fourth gt half_supply)
print cds_gain cds_offset_mv sign_errors baseline_leak
.endc
.end
