* Wenlock charge amplifier

* fbp and fbn are the output ends of the feedback networks, senp and senn the CMFB's sense inputs.
* The channel ties all four to outp and outn; the loop benches break them apart.
.subckt wenlock_charge_amp sp sn outp outn fbp fbn senp senn vdd vss vbp vcp vcn vbn vcm rst

* amplifier and common-mode loop
xota vdd vss sp sn outp outn vbp vcp vcn vbn cmc cv_ota
xcmfb vdd vss senp senn vcm vbp cmc cmfb

* feedback capacitors, top plate on the summing node
XCfp sp fbp cap_cmim w=3.51u l=3.51u m=1
XCfn sn fbn cap_cmim w=3.51u l=3.51u m=1

* pseudo-resistors and reset switches
xrfp fbp sp rst vss pseudo_res
xrfn fbn sn rst vss pseudo_res

* band limit, 2.2 pF per output
XClp outp vss cap_cmim w=38.25u l=38.25u m=1
XCln outn vss cap_cmim w=38.25u l=38.25u m=1

.ends wenlock_charge_amp
