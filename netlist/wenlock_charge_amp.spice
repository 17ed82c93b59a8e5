* Wenlock charge amplifier

* fbp and fbn are the output ends of the feedback networks, senp and senn the CMFB's sense inputs,
* tail the OTA's tail node and sense the servo's input from it, vcms the servo's target. The channel
* ties fbp, fbn, senp and senn to the outputs, sense to tail and vcms to vcm; the benches break them apart.
.subckt wenlock_charge_amp sp sn outp outn fbp fbn senp senn tail sense vdd vss vbp vcp vcn vbn vcm vcms rst

* amplifier and common-mode loop
xota vdd vss sp sn outp outn vbp vcp vcn vbn cmc tail cv_ota
xcmfb vdd vss senp senn vcm vbp cmc cmfb

* input common-mode servo, sinking the input pair's gate leakage
xservo vdd vss sp sn sense vcms vbp rst vcp icmfb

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
