Sense amplifier operating point at the trip current
.options method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* BIAS, AMPLIFIER, DUMMY AND LATCH
xbias EN VBN VBP VDD VSS weiro_blbias
xsense BL REF OUT SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xidle IDLE SEN EQ VDD VSS sg13g2_nor2_1
xdummy REFD DWL VDD VSS weiro_dummy
vdummy REF REFD 0
xlatch Q OUT EN VDD VSS sg13g2_dlhq_1
xwbl BL VSS cparasitic C=8.3f
xwref REF VSS cparasitic C=1.0f
itest BL VSS 0

* CONTROLS THROUGH KIT BUFFERS
vdd VDD 0 {vdd}
vss VSS 0 0
von ON 0 {vdd}
voff OFF 0 0
xben EN ON VDD VSS sg13g2_buf_2
xbsen SEN ON VDD VSS sg13g2_buf_2
xbeq EQ OFF VDD VSS sg13g2_buf_2
xbdwl DWL ON VDD VSS sg13g2_buf_2

.control
op
let idummy = i(vdummy)
set idummy = $&idummy
alter itest dc = $idummy
op

* STACK MARGINS, VDS MINUS VDSAT
let mlpb = (v(xsense.sp) - v(xsense.dn) - @n.xsense.xmlpb.nsg13_lv_pmos[vdss]) * 1000
let mnb = (v(xsense.dn) - v(bl) - @n.xsense.xmnb.nsg13_lv_nmos[vdss]) * 1000
let mpb = (v(bl) - v(xsense.dp) - @n.xsense.xmpb.nsg13_lv_pmos[vdss]) * 1000
let mlnb = (v(xsense.dp) - v(xsense.sn) - @n.xsense.xmlnb.nsg13_lv_nmos[vdss]) * 1000
let mnr = (v(xsense.dnr) - v(ref) - @n.xsense.xmnr.nsg13_lv_nmos[vdss]) * 1000
let mpr = (v(ref) - v(xsense.dpr) - @n.xsense.xmpr.nsg13_lv_pmos[vdss]) * 1000
let vbn_rail = (v(vdd) - v(vbn)) * 1000
let vbp_rail = v(vbp) * 1000
let bl = v(bl)
let ref = v(ref)
let worst = mlpb
if mnb < worst
  let worst = mnb
end
if mpb < worst
  let worst = mpb
end
if mlnb < worst
  let worst = mlnb
end
echo "senseop_mlpb_mv = $&mlpb"
echo "senseop_mnb_mv = $&mnb"
echo "senseop_mpb_mv = $&mpb"
echo "senseop_mlnb_mv = $&mlnb"
echo "senseop_mnr_mv = $&mnr"
echo "senseop_mpr_mv = $&mpr"
echo "senseop_min_margin_mv = $&worst"
echo "vbn_below_vdd_mv = $&vbn_rail"
echo "vbp_above_vss_mv = $&vbp_rail"
echo "bl_v = $&bl"
echo "ref_v = $&ref"
.endc
.end
