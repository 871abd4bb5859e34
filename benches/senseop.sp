Sense amplifier operating points at balance, a stored 0 read by two ports and a stored 1
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice

* BIAS
xbias EN VBN VBP VDD VSS weiro_blbias

* BALANCE, A TEST CURRENT EQUAL TO THE DUMMY CURRENT ON BL
xbal BL REF OUT SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xdbal REFD DWL VDD VSS weiro_dummy
vdummy REF REFD 0
xlbal QBAL OUT GATE VDD VSS sg13g2_dlhq_1
xwbl BL VSS cparasitic C=8.3f
xwref REF VSS cparasitic C=1.0f
itest BL VSS 0

* STORED 0, PORT A WITH PORT B ON THE SAME NODE, EACH PORT WITH ITS OWN AMPLIFIER
xzero BL0 BLAB0 RB0 RC0 WL WL VSS VDD VSS weiro_bitcell
xs0 BL0 REF0 OUT0 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xd0 REF0 DWL VDD VSS weiro_dummy
xl0 Q0 OUT0 GATE VDD VSS sg13g2_dlhq_1
xs0b RB0 REF0B OUT0B SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xd0b REF0B DWL VDD VSS weiro_dummy
xl0b Q0B OUT0B GATE VDD VSS sg13g2_dlhq_1
xw0 BL0 VSS cparasitic C=8.3f
xw0b RB0 VSS cparasitic C=8.3f
xwr0 REF0 VSS cparasitic C=1.0f
xwr0b REF0B VSS cparasitic C=1.0f
rab0 BLAB0 VSS 1G
rc0 RC0 VSS 1G
.ic v(xzero.Q)=0 v(xzero.QB)={vdd}

* STORED 1, PORT A ALONE
xone BL1 BLAB1 RB1 RC1 WL VSS VSS VDD VSS weiro_bitcell
xs1 BL1 REF1 OUT1 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xd1 REF1 DWL VDD VSS weiro_dummy
xl1 Q1 OUT1 GATE VDD VSS sg13g2_dlhq_1
xw1 BL1 VSS cparasitic C=8.3f
xwr1 REF1 VSS cparasitic C=1.0f
rab1 BLAB1 VSS 1G
rb1 RB1 VSS 1G
rc1 RC1 VSS 1G
.ic v(xone.Q)={vdd} v(xone.QB)=0

* READ PHASE THROUGH KIT BUFFERS
vdd VDD 0 {vdd}
vss VSS 0 0
von ON 0 {vdd}
voff OFF 0 0
xben EN ON VDD VSS sg13g2_buf_2
xbsen SEN ON VDD VSS sg13g2_buf_2
xbeq EQ OFF VDD VSS sg13g2_buf_2
xbidle IDLE OFF VDD VSS sg13g2_buf_2
xbdwl DWL ON VDD VSS sg13g2_buf_2
xbwl WL ON VDD VSS sg13g2_buf_4
xbgate GATE ON VDD VSS sg13g2_buf_2

.control
op
let idummy = 0
let idummy = i(vdummy)
if idummy <= 0
  echo "dummy current not found"
  quit 1
end
set idummy = $&idummy
alter itest dc = $idummy

* The cells keep their data only from .ic, so the read is settled by a transient and the
* devices are read at its last point.
tran 10p 6n

* STACK MARGINS, VDS MINUS VDSAT
let last = length(v(vdd)) - 1
* BALANCE
let mlpb_bal = -1e9
let mlpb_bal = (v(xbal.sp)[last] - v(xbal.dn)[last] - @n.xbal.xmlpb.nsg13_lv_pmos[vdss]) * 1000
let mnb_bal = -1e9
let mnb_bal = (v(xbal.dn)[last] - v(bl)[last] - @n.xbal.xmnb.nsg13_lv_nmos[vdss]) * 1000
let mpb_bal = -1e9
let mpb_bal = (v(bl)[last] - v(xbal.dp)[last] - @n.xbal.xmpb.nsg13_lv_pmos[vdss]) * 1000
let mlnb_bal = -1e9
let mlnb_bal = (v(xbal.dp)[last] - v(xbal.sn)[last] - @n.xbal.xmlnb.nsg13_lv_nmos[vdss]) * 1000
let mlpr_bal = -1e9
let mlpr_bal = (v(xbal.sp)[last] - v(xbal.dnr)[last] - @n.xbal.xmlpr.nsg13_lv_pmos[vdss]) * 1000
let mnr_bal = -1e9
let mnr_bal = (v(xbal.dnr)[last] - v(ref)[last] - @n.xbal.xmnr.nsg13_lv_nmos[vdss]) * 1000
let mpr_bal = -1e9
let mpr_bal = (v(ref)[last] - v(xbal.dpr)[last] - @n.xbal.xmpr.nsg13_lv_pmos[vdss]) * 1000
let mlnr_bal = -1e9
let mlnr_bal = (v(xbal.dpr)[last] - v(xbal.sn)[last] - @n.xbal.xmlnr.nsg13_lv_nmos[vdss]) * 1000

* STORED 0
let mlpb_zero = -1e9
let mlpb_zero = (v(xs0.sp)[last] - v(xs0.dn)[last] - @n.xs0.xmlpb.nsg13_lv_pmos[vdss]) * 1000
let mnb_zero = -1e9
let mnb_zero = (v(xs0.dn)[last] - v(bl0)[last] - @n.xs0.xmnb.nsg13_lv_nmos[vdss]) * 1000
let mpb_zero = -1e9
let mpb_zero = (v(bl0)[last] - v(xs0.dp)[last] - @n.xs0.xmpb.nsg13_lv_pmos[vdss]) * 1000
let mlnb_zero = -1e9
let mlnb_zero = (v(xs0.dp)[last] - v(xs0.sn)[last] - @n.xs0.xmlnb.nsg13_lv_nmos[vdss]) * 1000
let mlpr_zero = -1e9
let mlpr_zero = (v(xs0.sp)[last] - v(xs0.dnr)[last] - @n.xs0.xmlpr.nsg13_lv_pmos[vdss]) * 1000
let mnr_zero = -1e9
let mnr_zero = (v(xs0.dnr)[last] - v(ref0)[last] - @n.xs0.xmnr.nsg13_lv_nmos[vdss]) * 1000
let mpr_zero = -1e9
let mpr_zero = (v(ref0)[last] - v(xs0.dpr)[last] - @n.xs0.xmpr.nsg13_lv_pmos[vdss]) * 1000
let mlnr_zero = -1e9
let mlnr_zero = (v(xs0.dpr)[last] - v(xs0.sn)[last] - @n.xs0.xmlnr.nsg13_lv_nmos[vdss]) * 1000

* STORED 1
let mlpb_one = -1e9
let mlpb_one = (v(xs1.sp)[last] - v(xs1.dn)[last] - @n.xs1.xmlpb.nsg13_lv_pmos[vdss]) * 1000
let mnb_one = -1e9
let mnb_one = (v(xs1.dn)[last] - v(bl1)[last] - @n.xs1.xmnb.nsg13_lv_nmos[vdss]) * 1000
let mpb_one = -1e9
let mpb_one = (v(bl1)[last] - v(xs1.dp)[last] - @n.xs1.xmpb.nsg13_lv_pmos[vdss]) * 1000
let mlnb_one = -1e9
let mlnb_one = (v(xs1.dp)[last] - v(xs1.sn)[last] - @n.xs1.xmlnb.nsg13_lv_nmos[vdss]) * 1000
let mlpr_one = -1e9
let mlpr_one = (v(xs1.sp)[last] - v(xs1.dnr)[last] - @n.xs1.xmlpr.nsg13_lv_pmos[vdss]) * 1000
let mnr_one = -1e9
let mnr_one = (v(xs1.dnr)[last] - v(ref1)[last] - @n.xs1.xmnr.nsg13_lv_nmos[vdss]) * 1000
let mpr_one = -1e9
let mpr_one = (v(ref1)[last] - v(xs1.dpr)[last] - @n.xs1.xmpr.nsg13_lv_pmos[vdss]) * 1000
let mlnr_one = -1e9
let mlnr_one = (v(xs1.dpr)[last] - v(xs1.sn)[last] - @n.xs1.xmlnr.nsg13_lv_nmos[vdss]) * 1000

let worst = 1e9
if mlpb_bal < -1e8
  echo "mlpb_bal not found"
  quit 1
end
if mlpb_bal < worst
  let worst = mlpb_bal
end
if mnb_bal < -1e8
  echo "mnb_bal not found"
  quit 1
end
if mnb_bal < worst
  let worst = mnb_bal
end
if mpb_bal < -1e8
  echo "mpb_bal not found"
  quit 1
end
if mpb_bal < worst
  let worst = mpb_bal
end
if mlnb_bal < -1e8
  echo "mlnb_bal not found"
  quit 1
end
if mlnb_bal < worst
  let worst = mlnb_bal
end
if mlpr_bal < -1e8
  echo "mlpr_bal not found"
  quit 1
end
if mlpr_bal < worst
  let worst = mlpr_bal
end
if mnr_bal < -1e8
  echo "mnr_bal not found"
  quit 1
end
if mnr_bal < worst
  let worst = mnr_bal
end
if mpr_bal < -1e8
  echo "mpr_bal not found"
  quit 1
end
if mpr_bal < worst
  let worst = mpr_bal
end
if mlnr_bal < -1e8
  echo "mlnr_bal not found"
  quit 1
end
if mlnr_bal < worst
  let worst = mlnr_bal
end
if mlpb_zero < -1e8
  echo "mlpb_zero not found"
  quit 1
end
if mlpb_zero < worst
  let worst = mlpb_zero
end
if mnb_zero < -1e8
  echo "mnb_zero not found"
  quit 1
end
if mnb_zero < worst
  let worst = mnb_zero
end
if mpb_zero < -1e8
  echo "mpb_zero not found"
  quit 1
end
if mpb_zero < worst
  let worst = mpb_zero
end
if mlnb_zero < -1e8
  echo "mlnb_zero not found"
  quit 1
end
if mlnb_zero < worst
  let worst = mlnb_zero
end
if mlpr_zero < -1e8
  echo "mlpr_zero not found"
  quit 1
end
if mlpr_zero < worst
  let worst = mlpr_zero
end
if mnr_zero < -1e8
  echo "mnr_zero not found"
  quit 1
end
if mnr_zero < worst
  let worst = mnr_zero
end
if mpr_zero < -1e8
  echo "mpr_zero not found"
  quit 1
end
if mpr_zero < worst
  let worst = mpr_zero
end
if mlnr_zero < -1e8
  echo "mlnr_zero not found"
  quit 1
end
if mlnr_zero < worst
  let worst = mlnr_zero
end
if mlpb_one < -1e8
  echo "mlpb_one not found"
  quit 1
end
if mlpb_one < worst
  let worst = mlpb_one
end
if mnb_one < -1e8
  echo "mnb_one not found"
  quit 1
end
if mnb_one < worst
  let worst = mnb_one
end
if mpb_one < -1e8
  echo "mpb_one not found"
  quit 1
end
if mpb_one < worst
  let worst = mpb_one
end
if mlnb_one < -1e8
  echo "mlnb_one not found"
  quit 1
end
if mlnb_one < worst
  let worst = mlnb_one
end
if mlpr_one < -1e8
  echo "mlpr_one not found"
  quit 1
end
if mlpr_one < worst
  let worst = mlpr_one
end
if mnr_one < -1e8
  echo "mnr_one not found"
  quit 1
end
if mnr_one < worst
  let worst = mnr_one
end
if mpr_one < -1e8
  echo "mpr_one not found"
  quit 1
end
if mpr_one < worst
  let worst = mpr_one
end
if mlnr_one < -1e8
  echo "mlnr_one not found"
  quit 1
end
if mlnr_one < worst
  let worst = mlnr_one
end
* DATA AT THE OPERATING POINTS
if (v(out0)[last] < v(vdd)[last] / 2) or (v(out1)[last] > v(vdd)[last] / 2)
  echo "operating point holds the wrong data"
  quit 1
end
let vbn_rail = (v(vdd)[last] - v(vbn)[last]) * 1000
let vbp_rail = v(vbp)[last] * 1000
let bl0 = v(bl0)[last]
let bl1 = v(bl1)[last]
let ref = v(ref)[last]
echo "senseop_mlpb_bal_mv = $&mlpb_bal"
echo "senseop_mnb_bal_mv = $&mnb_bal"
echo "senseop_mpb_bal_mv = $&mpb_bal"
echo "senseop_mlnb_bal_mv = $&mlnb_bal"
echo "senseop_mlpr_bal_mv = $&mlpr_bal"
echo "senseop_mnr_bal_mv = $&mnr_bal"
echo "senseop_mpr_bal_mv = $&mpr_bal"
echo "senseop_mlnr_bal_mv = $&mlnr_bal"
echo "senseop_mlpb_zero_mv = $&mlpb_zero"
echo "senseop_mnb_zero_mv = $&mnb_zero"
echo "senseop_mpb_zero_mv = $&mpb_zero"
echo "senseop_mlnb_zero_mv = $&mlnb_zero"
echo "senseop_mlpr_zero_mv = $&mlpr_zero"
echo "senseop_mnr_zero_mv = $&mnr_zero"
echo "senseop_mpr_zero_mv = $&mpr_zero"
echo "senseop_mlnr_zero_mv = $&mlnr_zero"
echo "senseop_mlpb_one_mv = $&mlpb_one"
echo "senseop_mnb_one_mv = $&mnb_one"
echo "senseop_mpb_one_mv = $&mpb_one"
echo "senseop_mlnb_one_mv = $&mlnb_one"
echo "senseop_mlpr_one_mv = $&mlpr_one"
echo "senseop_mnr_one_mv = $&mnr_one"
echo "senseop_mpr_one_mv = $&mpr_one"
echo "senseop_mlnr_one_mv = $&mlnr_one"
echo "senseop_min_margin_mv = $&worst"
echo "vbn_below_vdd_mv = $&vbn_rail"
echo "vbp_above_vss_mv = $&vbp_rail"
echo "bl_zero_v = $&bl0"
echo "bl_one_v = $&bl1"
echo "ref_v = $&ref"
.endc
.end
