Write driver: cell flip time and bitline restore after each write
.include $ROOT/build/kit/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 noopiter
.csparam vdd={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0

* PHASES
* restore 0 to 0.7 ns, read 0.7 to 5 ns, write phase 5.8 to 10 ns; a 0 is written in cycle 0, a 1 in cycle 1
veq eq_src 0 pwl(0.000n 0 0.050n {vdd} 0.700n {vdd} 0.750n 0 10.000n 0 10.050n {vdd} 10.700n {vdd} 10.750n 0 20.000n 0 20.050n {vdd} 20.700n {vdd} 20.750n 0)
xbeq EQ eq_src VDD VSS sg13g2_buf_2
vrda rda_src 0 pwl(0.000n 0 0.700n 0 0.750n {vdd} 5.000n {vdd} 5.050n 0 10.700n 0 10.750n {vdd} 15.000n {vdd} 15.050n 0)
xbrda RDA rda_src VDD VSS sg13g2_buf_2
vwr wr_src 0 pwl(0.000n 0 5.800n 0 5.850n {vdd} 10.000n {vdd} 10.050n 0 15.800n 0 15.850n {vdd} 20.000n {vdd} 20.050n 0)
xbwr WRITE wr_src VDD VSS sg13g2_buf_2

* WRITE PULSE AND RESTORE IN THE WRITE TAIL, AS IN THE MACRO
xwdly1 wdly1 WRITE VDD VSS sg13g2_dlygate4sd3_1
xwdly2 wdly2 wdly1 VDD VSS sg13g2_dlygate4sd3_1
xwdly3 wdly3 wdly2 VDD VSS sg13g2_dlygate4sd3_1
xwdly4 WDLY wdly3 VDD VSS sg13g2_dlygate4sd3_1
xwpulse WPULSE WDLY WRITE VDD VSS sg13g2_nor2b_1
xwtail WTAIL WRITE WDLY VDD VDD VSS sg13g2_and3_1
xrsta rsta_i EQ WTAIL VDD VSS sg13g2_or2_2
xbrsta RSTA rsta_i VDD VSS sg13g2_buf_8
xbwen WEN WPULSE VDD VSS sg13g2_buf_8
xbwl SELN WPULSE VDD VSS sg13g2_inv_1
* the other 15 write drivers on WEN and RSTA
xlwen VSS WEN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=30
xlrsta VSS RSTA VSS VSS sg13_lv_nmos w=90u l=0.13u ng=30
xcwen WEN VSS cparasitic C=11f
xcrsta RSTA VSS cparasitic C=11f
vd d_src 0 pwl(0 0 10.300n 0 10.350n {vdd})
xbd D d_src VDD VSS sg13g2_buf_2

* BIAS
xben BEN VDD VDD VSS sg13g2_buf_2
xbias BEN VBN VBP VDD VSS weiro_blbias

* COLUMN
* port-B and port-C lines idle at mid-supply, their wordlines low
vrbl RBL 0 {vdd/2}
xwd BLA BLAB D WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xsa BLA REF OUT RDA EQ IDLE VBN VBP VDD VSS weiro_sense
xidle IDLE RDA EQ VDD VSS sg13g2_nor2_1
xdum REF VSS VDD VSS weiro_dummy
xlat LATN OUT VDD VSS sg13g2_inv_1
xdrv SELN WLA VDD VSS weiro_wldrv
xcell BLA BLAB RBL RBL WLA VSS VSS VDD VSS weiro_bitcell
xc1 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc2 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc3 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc4 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc5 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc6 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc7 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc8 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc9 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc10 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc11 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc12 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc13 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc14 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xc15 BLA BLAB RBL RBL VSS VSS VSS VDD VSS weiro_bitcell
xcbla BLA VSS cparasitic C=8.3f
xcblab BLAB VSS cparasitic C=8.3f
* the other 15 cells of the row, two access gates each, and the wordline wire
xlwl VSS WLA VSS VSS sg13_lv_nmos w=9.0u l=0.13u ng=30
xcwl WLA VSS cparasitic C=11f

* the 15 unselected cells alternate so that both bitlines see a stored 1 leaking
.ic v(xcell.Q)={vdd} v(xcell.QB)=0 v(xc1.Q)={vdd} v(xc1.QB)=0 v(xc2.Q)=0 v(xc2.QB)={vdd}
.ic v(xc3.Q)={vdd} v(xc3.QB)=0 v(xc4.Q)=0 v(xc4.QB)={vdd} v(xc5.Q)={vdd} v(xc5.QB)=0
.ic v(xc6.Q)=0 v(xc6.QB)={vdd} v(xc7.Q)={vdd} v(xc7.QB)=0 v(xc8.Q)=0 v(xc8.QB)={vdd}
.ic v(xc9.Q)={vdd} v(xc9.QB)=0 v(xc10.Q)=0 v(xc10.QB)={vdd} v(xc11.Q)={vdd} v(xc11.QB)=0
.ic v(xc12.Q)=0 v(xc12.QB)={vdd} v(xc13.Q)={vdd} v(xc13.QB)=0 v(xc14.Q)=0 v(xc14.QB)={vdd}
.ic v(xc15.Q)={vdd} v(xc15.QB)=0

.save v(xbias.VBL) v(BLA) v(BLAB) v(WLA) v(wr_src) v(xcell.Q) v(xcell.QB) v(EQ) v(RDA) v(WEN) v(RSTA) v(WRITE)
.tran 10p 21n

.control
run
let half = vdd / 2
let flip0 = -1
let flip1 = -1
let start0 = -1
let start1 = -1
meas tran start0 when v(wr_src)=$&half rise=1 td=5n
meas tran flip0 when v(xcell.Q)=$&half fall=1 td=5n
meas tran start1 when v(wr_src)=$&half rise=1 td=15n
meas tran flip1 when v(xcell.Q)=$&half rise=1 td=15n

* RESTORE
* against the bias generator's own VBL, which the restore pairs track
let restore = 0
let bla_end = -1
let blab_end = -1
let vbl_end = -1
meas tran bla_end find v(BLA) at=10.7n
meas tran blab_end find v(BLAB) at=10.7n
meas tran vbl_end find v(xbias.VBL) at=10.7n
if (bla_end < 0) or (blab_end < 0) or (vbl_end < 0)
  let restore = 1e3
end
let err = max(abs(bla_end - vbl_end), abs(blab_end - vbl_end))
if err > restore
  let restore = err
end
let bla_end = -1
let blab_end = -1
let vbl_end = -1
meas tran bla_end find v(BLA) at=20.7n
meas tran blab_end find v(BLAB) at=20.7n
meas tran vbl_end find v(xbias.VBL) at=20.7n
if (bla_end < 0) or (blab_end < 0) or (vbl_end < 0)
  let restore = 1e3
end
let err = max(abs(bla_end - vbl_end), abs(blab_end - vbl_end))
if err > restore
  let restore = err
end

* WRITE PULSE AGAINST THE FLIP
let pulse0 = -1
let pulse1 = -1
let wen0 = -1
let wen1 = -1
meas tran wen0 when v(WEN)=$&half rise=1 td=5n
meas tran wen1 when v(WEN)=$&half rise=1 td=15n
meas tran pulse0 trig v(WEN) val=$&half rise=1 td=5n targ v(WEN) val=$&half fall=1 td=5n
meas tran pulse1 trig v(WEN) val=$&half rise=1 td=15n targ v(WEN) val=$&half fall=1 td=15n

if (start0 > 0) and (flip0 > start0) and (start1 > 0) and (flip1 > start1) and (restore < 1) and (pulse0 > 0) and (pulse1 > 0) and (flip0 > wen0) and (flip1 > wen1) and (wen0 > 0) and (wen1 > 0)
  let write_flip_ns = max(flip0 - start0, flip1 - start1) * 1e9
  let restore_mv = restore * 1e3
  let write_pulse_ns = min(pulse0, pulse1) * 1e9
  let write_pulse_ratio = write_pulse_ns / (max(flip0 - wen0, flip1 - wen1) * 1e9)
  print write_flip_ns restore_mv write_pulse_ns write_pulse_ratio
end
.endc
.end
