* Wenlock-trim channel

.subckt wenlock_channel vdd vss vref ibias excb mod rst_n sp sn outp outn cmp
+ coarse4 coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 half
+ sel_cp sel_cn sel_fp sel_fn cds_rst amp_rst strobe cmp_en

* bridge capacitors, C0 each, top plate on the summing node
XCbp sp excb cap_cmim w=9.777u l=9.777u m=1
XCbn sn excb cap_cmim w=9.777u l=9.777u m=1

* charge amplifier and its bias
xamp sp sn outp outn outp outn outp outn amp_tail amp_tail vdd vss vbp vcp vcn vbn vcm vcm rst
+ wenlock_charge_amp
xbias vdd vss ibias amp_rst_n cmp_en_drive vcm vcmc rst ib_cmp ib_bufc ib_buff vbp vcp vcn vbn vcmc bias

* Cf reset: power-on reset or the controller's per-frame reset (amp_rst_n = rst_n and not amp_rst)
xreset_or amp_rst_n amp_rst_drive rst_n vdd vss sg13g2_nor2b_1

* sampler and comparator
xcds vss outp outn vcmc cds_rst_drive fa fb cds
xcmp vdd vss fa fb strobe_drive cmp_en_drive ib_cmp cmp_raw comparator
xbuf_cmp cmp cmp_raw vdd vss sg13g2_buf_1

* reference decoupling, against the ladder switches' edges on the 100 ohm reference line
XCref vref vss cap_cmim w=36.5u l=36.5u m=1

* trim DACs and buffers; the coarse ladder has no half step
xdac_coarse vdd vss vref coarse4_drive coarse3_drive coarse2_drive coarse1_drive coarse0_drive vss
+ ladder_coarse r2r_dac
xdac_fine vdd vss vref fine4_drive fine3_drive fine2_drive fine1_drive fine0_drive half_drive
+ ladder_fine r2r_dac
xbuffer_coarse vdd vss ladder_coarse vc vc ib_bufc dac_buffer
xbuffer_fine vdd vss ladder_fine vf vf ib_buff dac_buffer

* trim plates, each moving with the excitation while its side is selected
xtrim vdd vss sp sn vc vf plate_cp plate_cn plate_fp plate_fn trim_bank
xand_cp plate_cp sel_cp_drive mod vdd vss sg13g2_and2_1
xand_cn plate_cn sel_cn_drive mod vdd vss sg13g2_and2_1
xand_fp plate_fp sel_fp_drive mod vdd vss sg13g2_and2_1
xand_fn plate_fn sel_fn_drive mod vdd vss sg13g2_and2_1

* buffers on every controller output
xbuf_c4 coarse4_drive coarse4 vdd vss sg13g2_buf_1
xbuf_c3 coarse3_drive coarse3 vdd vss sg13g2_buf_1
xbuf_c2 coarse2_drive coarse2 vdd vss sg13g2_buf_1
xbuf_c1 coarse1_drive coarse1 vdd vss sg13g2_buf_1
xbuf_c0 coarse0_drive coarse0 vdd vss sg13g2_buf_1
xbuf_f4 fine4_drive fine4 vdd vss sg13g2_buf_1
xbuf_f3 fine3_drive fine3 vdd vss sg13g2_buf_1
xbuf_f2 fine2_drive fine2 vdd vss sg13g2_buf_1
xbuf_f1 fine1_drive fine1 vdd vss sg13g2_buf_1
xbuf_f0 fine0_drive fine0 vdd vss sg13g2_buf_1
xbuf_half half_drive half vdd vss sg13g2_buf_1
xbuf_scp sel_cp_drive sel_cp vdd vss sg13g2_buf_1
xbuf_scn sel_cn_drive sel_cn vdd vss sg13g2_buf_1
xbuf_sfp sel_fp_drive sel_fp vdd vss sg13g2_buf_1
xbuf_sfn sel_fn_drive sel_fn vdd vss sg13g2_buf_1
xbuf_rst cds_rst_drive cds_rst vdd vss sg13g2_buf_1
xbuf_amp_rst amp_rst_drive amp_rst vdd vss sg13g2_buf_1
xbuf_strobe strobe_drive strobe vdd vss sg13g2_buf_1
xbuf_cmp_en cmp_en_drive cmp_en vdd vss sg13g2_buf_1

* estimated wire loads of the nets between blocks
XWsp sp vss cparasitic C=5f
XWsn sn vss cparasitic C=5f
XWoutp outp vss cparasitic C=5f
XWoutn outn vss cparasitic C=5f
XWfa fa vss cparasitic C=2f
XWfb fb vss cparasitic C=2f
XWvc vc vss cparasitic C=5f
XWvf vf vss cparasitic C=5f
XWladder_coarse ladder_coarse vss cparasitic C=2f
XWladder_fine ladder_fine vss cparasitic C=2f

.ends wenlock_channel
