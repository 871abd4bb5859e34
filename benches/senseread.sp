Sense amplifier reads of a stored 0 and a stored 1 through a column load
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_clkd.spice
.include $ROOT/spice/weiro_decoder.spice
.include $ROOT/spice/weiro_ctrl_io.spice

* BIAS
xbias EN VBN VBP VDD VSS weiro_blbias
.nodeset v(vbn)={vdd-0.1} v(vbp)=0.12 v(xbias.vbl)={vdd/2}
* The delay chain needs its idle levels, or the operating point fails at ss_cold.
.nodeset v(tl1)=0 v(tap)=0 v(end)=0 v(sen)=0 v(dwl)=0 v(wla)=0
.nodeset v(xclkd.crep1)=0 v(xclkd.crep2)=0 v(xclkd.crep3)=0 v(clkd)=0
* the other amplifiers and write-driver holds on the bias lines
xrestn VBN VSS cparasitic C=3.8p
xrestp VBP VSS cparasitic C=3.8p

* PORT-A AMPLIFIERS, COLUMN 0 READS A STORED 0 AND COLUMN 1 A STORED 1
xsa0 BL0 REF0 OUT0 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xsa1 BL1 REF1 OUT1 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xda0 REF0 DWL VDD VSS weiro_dummy
xda1 REF1 DWL VDD VSS weiro_dummy
xla0 Q0 OUT0 GATE VDD VSS sg13g2_dlhq_1
xla1 Q1 OUT1 GATE VDD VSS sg13g2_dlhq_1
xwd0 BL0 BLAB0 OFF OFF RDA EQ VBN VBP VDD VSS weiro_wdrv
xwd1 BL1 BLAB1 OFF OFF RDA EQ VBN VBP VDD VSS weiro_wdrv
xwref0 REF0 VSS cparasitic C=1.0f
xwref1 REF1 VSS cparasitic C=1.0f
xwout0 OUT0 VSS cparasitic C=10f
xwout1 OUT1 VSS cparasitic C=10f

* PORT-B AMPLIFIERS, READING THE SAME NODE
xsb0 RB0 REFB0 OUTB0 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xsb1 RB1 REFB1 OUTB1 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xdb0 REFB0 DWL VDD VSS weiro_dummy
xdb1 REFB1 DWL VDD VSS weiro_dummy
xlb0 QB0 OUTB0 GATE VDD VSS sg13g2_dlhq_1
xlb1 QB1 OUTB1 GATE VDD VSS sg13g2_dlhq_1
xwrefb0 REFB0 VSS cparasitic C=1.0f
xwrefb1 REFB1 VSS cparasitic C=1.0f
xwoutb0 OUTB0 VSS cparasitic C=10f
xwoutb1 OUTB1 VSS cparasitic C=10f

* PORT-B AMPLIFIERS WOKEN BY A FRESH READ ENABLE, COLUMN 2 READS A STORED 0 AND COLUMN 3 A STORED 1
* They stay parked until the port's registered enable arrives from the register model, as in the macro.
xsf2 RF2 REFF2 OUTF2 SEN EQF IDLEF VBN VBP VDD VSS weiro_sense
xsf3 RF3 REFF3 OUTF3 SEN EQF IDLEF VBN VBP VDD VSS weiro_sense
xdf2 REFF2 DWL VDD VSS weiro_dummy
xdf3 REFF3 DWL VDD VSS weiro_dummy
xlf2 QF2 OUTF2 GATE VDD VSS sg13g2_dlhq_1
xlf3 QF3 OUTF3 GATE VDD VSS sg13g2_dlhq_1
xwreff2 REFF2 VSS cparasitic C=1.0f
xwreff3 REFF3 VSS cparasitic C=1.0f
xwoutf2 OUTF2 VSS cparasitic C=10f
xwoutf3 OUTF3 VSS cparasitic C=10f

* COLUMNS, ROW 0 SELECTED, THE OTHER 15 CELLS HOLD THE OPPOSITE DATA
* The selected cells take their supply through vcell, so that a stored 1 counts in the read current.
xsel0 BL0 BLAB0 RB0 RC0 WLA WLA VSS VDDC VSS weiro_bitcell
xu0_1 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_2 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_3 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_4 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_5 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_6 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_7 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_8 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_9 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_10 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_11 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_12 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_13 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_14 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xu0_15 BL0 BLAB0 RB0 RC0 VSS VSS VSS VDD VSS weiro_bitcell
xsel1 BL1 BLAB1 RB1 RC1 WLA WLA VSS VDDC VSS weiro_bitcell
xu1_1 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_2 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_3 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_4 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_5 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_6 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_7 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_8 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_9 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_10 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_11 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_12 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_13 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_14 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xu1_15 BL1 BLAB1 RB1 RC1 VSS VSS VSS VDD VSS weiro_bitcell
xwa0 BL0 VSS cparasitic C=8.3f
xwa1 BL1 VSS cparasitic C=8.3f
xwab0 BLAB0 VSS cparasitic C=8.3f
xwab1 BLAB1 VSS cparasitic C=8.3f
xwb0 RB0 VSS cparasitic C=8.3f
xwb1 RB1 VSS cparasitic C=8.3f
xwc0 RC0 VSS cparasitic C=8.3f
xwc1 RC1 VSS cparasitic C=8.3f
.ic v(xsel0.Q)=0 v(xsel0.QB)={vdd}
.ic v(xu0_1.Q)={vdd} v(xu0_1.QB)=0
.ic v(xu0_2.Q)={vdd} v(xu0_2.QB)=0
.ic v(xu0_3.Q)={vdd} v(xu0_3.QB)=0
.ic v(xu0_4.Q)={vdd} v(xu0_4.QB)=0
.ic v(xu0_5.Q)={vdd} v(xu0_5.QB)=0
.ic v(xu0_6.Q)={vdd} v(xu0_6.QB)=0
.ic v(xu0_7.Q)={vdd} v(xu0_7.QB)=0
.ic v(xu0_8.Q)={vdd} v(xu0_8.QB)=0
.ic v(xu0_9.Q)={vdd} v(xu0_9.QB)=0
.ic v(xu0_10.Q)={vdd} v(xu0_10.QB)=0
.ic v(xu0_11.Q)={vdd} v(xu0_11.QB)=0
.ic v(xu0_12.Q)={vdd} v(xu0_12.QB)=0
.ic v(xu0_13.Q)={vdd} v(xu0_13.QB)=0
.ic v(xu0_14.Q)={vdd} v(xu0_14.QB)=0
.ic v(xu0_15.Q)={vdd} v(xu0_15.QB)=0
.ic v(xsel1.Q)={vdd} v(xsel1.QB)=0
.ic v(xu1_1.Q)=0 v(xu1_1.QB)={vdd}
.ic v(xu1_2.Q)=0 v(xu1_2.QB)={vdd}
.ic v(xu1_3.Q)=0 v(xu1_3.QB)={vdd}
.ic v(xu1_4.Q)=0 v(xu1_4.QB)={vdd}
.ic v(xu1_5.Q)=0 v(xu1_5.QB)={vdd}
.ic v(xu1_6.Q)=0 v(xu1_6.QB)={vdd}
.ic v(xu1_7.Q)=0 v(xu1_7.QB)={vdd}
.ic v(xu1_8.Q)=0 v(xu1_8.QB)={vdd}
.ic v(xu1_9.Q)=0 v(xu1_9.QB)={vdd}
.ic v(xu1_10.Q)=0 v(xu1_10.QB)={vdd}
.ic v(xu1_11.Q)=0 v(xu1_11.QB)={vdd}
.ic v(xu1_12.Q)=0 v(xu1_12.QB)={vdd}
.ic v(xu1_13.Q)=0 v(xu1_13.QB)={vdd}
.ic v(xu1_14.Q)=0 v(xu1_14.QB)={vdd}
.ic v(xu1_15.Q)=0 v(xu1_15.QB)={vdd}
* BLAB floats during a port-A read and port C is idle, so these lines start at VBL.
.ic v(BLAB0)={0.48*vdd} v(BLAB1)={0.48*vdd} v(RC0)={0.48*vdd} v(RC1)={0.48*vdd}

* COLUMNS OF THE FRESH PORT, ROW 0 SELECTED
xsel2 BLF2 BLABF2 RF2 RCF2 VSS WLA VSS VDD VSS weiro_bitcell
xu2_1 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_2 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_3 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_4 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_5 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_6 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_7 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_8 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_9 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_10 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_11 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_12 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_13 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_14 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xu2_15 BLF2 BLABF2 RF2 RCF2 VSS VSS VSS VDD VSS weiro_bitcell
xwblf2 BLF2 VSS cparasitic C=8.3f
xwblabf2 BLABF2 VSS cparasitic C=8.3f
xwrf2 RF2 VSS cparasitic C=8.3f
xwrcf2 RCF2 VSS cparasitic C=8.3f
xsel3 BLF3 BLABF3 RF3 RCF3 VSS WLA VSS VDD VSS weiro_bitcell
xu3_1 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_2 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_3 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_4 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_5 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_6 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_7 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_8 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_9 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_10 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_11 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_12 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_13 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_14 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xu3_15 BLF3 BLABF3 RF3 RCF3 VSS VSS VSS VDD VSS weiro_bitcell
xwblf3 BLF3 VSS cparasitic C=8.3f
xwblabf3 BLABF3 VSS cparasitic C=8.3f
xwrf3 RF3 VSS cparasitic C=8.3f
xwrcf3 RCF3 VSS cparasitic C=8.3f
.ic v(xsel2.Q)=0 v(xsel2.QB)={vdd}
.ic v(xu2_1.Q)={vdd} v(xu2_1.QB)=0
.ic v(xu2_2.Q)={vdd} v(xu2_2.QB)=0
.ic v(xu2_3.Q)={vdd} v(xu2_3.QB)=0
.ic v(xu2_4.Q)={vdd} v(xu2_4.QB)=0
.ic v(xu2_5.Q)={vdd} v(xu2_5.QB)=0
.ic v(xu2_6.Q)={vdd} v(xu2_6.QB)=0
.ic v(xu2_7.Q)={vdd} v(xu2_7.QB)=0
.ic v(xu2_8.Q)={vdd} v(xu2_8.QB)=0
.ic v(xu2_9.Q)={vdd} v(xu2_9.QB)=0
.ic v(xu2_10.Q)={vdd} v(xu2_10.QB)=0
.ic v(xu2_11.Q)={vdd} v(xu2_11.QB)=0
.ic v(xu2_12.Q)={vdd} v(xu2_12.QB)=0
.ic v(xu2_13.Q)={vdd} v(xu2_13.QB)=0
.ic v(xu2_14.Q)={vdd} v(xu2_14.QB)=0
.ic v(xu2_15.Q)={vdd} v(xu2_15.QB)=0
.ic v(xsel3.Q)={vdd} v(xsel3.QB)=0
.ic v(xu3_1.Q)=0 v(xu3_1.QB)={vdd}
.ic v(xu3_2.Q)=0 v(xu3_2.QB)={vdd}
.ic v(xu3_3.Q)=0 v(xu3_3.QB)={vdd}
.ic v(xu3_4.Q)=0 v(xu3_4.QB)={vdd}
.ic v(xu3_5.Q)=0 v(xu3_5.QB)={vdd}
.ic v(xu3_6.Q)=0 v(xu3_6.QB)={vdd}
.ic v(xu3_7.Q)=0 v(xu3_7.QB)={vdd}
.ic v(xu3_8.Q)=0 v(xu3_8.QB)={vdd}
.ic v(xu3_9.Q)=0 v(xu3_9.QB)={vdd}
.ic v(xu3_10.Q)=0 v(xu3_10.QB)={vdd}
.ic v(xu3_11.Q)=0 v(xu3_11.QB)={vdd}
.ic v(xu3_12.Q)=0 v(xu3_12.QB)={vdd}
.ic v(xu3_13.Q)=0 v(xu3_13.QB)={vdd}
.ic v(xu3_14.Q)=0 v(xu3_14.QB)={vdd}
.ic v(xu3_15.Q)=0 v(xu3_15.QB)={vdd}
* The port-A and port-C lines of these columns are not read and start at VBL.
.ic v(BLF2)={0.48*vdd} v(BLF3)={0.48*vdd} v(BLABF2)={0.48*vdd} v(BLABF3)={0.48*vdd}
.ic v(RCF2)={0.48*vdd} v(RCF3)={0.48*vdd}

* IDLE AMPLIFIER WITH ITS BITLINE AT VSS, AS A WRITE DRIVER LEAVES IT
xsi BLI REFI OUTI OFF OFF IDLEI VBN VBP VDD VSS weiro_sense
xli QI OUTI OFF VDD VSS sg13g2_dlhq_1
xwrefi REFI VSS cparasitic C=1.0f
xwouti OUTI VSS cparasitic C=10f
vidle BLI 0 0

* SUPPLIES, AMMETERS ON THE READING AMPLIFIERS AND THE SELECTED CELLS
vdd VDD 0 {vdd}
vss VSS 0 0
vamp VDD VDDA 0
vcell VDD VDDC 0

* CONTROLS THROUGH KIT BUFFERS
* The port idles to 1.0 ns, when CLK rises. The restore phase runs until CLKD, taken through
* the macro's replica cells so that its length tracks the corner, and the read follows.
von ENI 0 {vdd}
vzero ZERO 0 0
vclk CLKI 0 pwl(0 0 1n 0 1.07n {vdd})
xben EN ENI VDD VSS sg13g2_buf_2
xboff OFF ZERO VDD VSS sg13g2_buf_2
xbidlei IDLEI ENI VDD VSS sg13g2_buf_2
xbclk CLK CLKI VDD VSS sg13g2_buf_2
xclkd CLK CLKD VDD VSS weiro_clkd
xeqn EQN CLKD CLK VDD VSS sg13g2_nand2b_1
xbeq EQ EQN VDD VSS sg13g2_inv_2

* READ END AND LATCH GATE FROM KIT DELAY CELLS, AS IN THE MACRO
* The latch opens on a tap two cells after SEN, and one cell later a flop ends the read,
* which closes the latch and drops SEN, the wordlines and the dummy wordline.
xtl1 tl1 SEN VDD VSS sg13g2_dlygate4sd3_1
xtl2 TAP tl1 VDD VSS sg13g2_dlygate4sd2_1
xte1 END TAP VDD VSS sg13g2_dlygate4sd3_1
vrst RSTI 0 pwl(0 0 0.5n 0 0.57n {vdd})
xbrst RST RSTI VDD VSS sg13g2_buf_2
xdone DONE DONEN END VDD RST VDD VSS sg13g2_dfrbp_1
xread READ CLK CLKD DONEN VDD VSS sg13g2_and3_1
xgaten GATEN READ TAP VDD VSS sg13g2_nand2_1
xgate GATE GATEN VDD VSS sg13g2_inv_4
xidlen IDLEIN READ EQ GATE VDD VSS sg13g2_nor3_1
xbidle IDLE IDLEIN VDD VSS sg13g2_buf_2
xbrda RDA READ VDD VSS sg13g2_buf_2

* FRESH READ ENABLE
* The registered enable comes from the control logic's clock-tree stand-in and a register
* model with the corner's clock-to-output delay tlogic, through its output buffer, as in
* the macro's co-simulation. EQF and IDLEF are formed from it as the macro forms EQX and IDLEX.
xtree CLKI CTREE VDD VSS weiro_ctrl_tree
aregin [CTREE EN] [dctree den] sense_adc
areg den dctree null null dqre null sense_reg
aregout [dqre] [qrei] sense_dac
xbqre QRE QREI VDD VSS sg13g2_buf_2
xwqre QRE VSS cparasitic C=11f
xeqf EQFI EQ QRE VDD VSS sg13g2_and2_2
xbeqf EQF EQFI VDD VSS sg13g2_buf_4
xidlefn IDLEFN READ EQF GATE VDD VSS sg13g2_nor3_1
xbidlef IDLEF IDLEFN VDD VSS sg13g2_buf_2
.model sense_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* XSPICE flops add a 1 ns output delay unless rise_delay and fall_delay are set.
.model sense_reg d_dff clk_delay={tlogic} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model sense_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
* SEN, the dummy wordline and row 0's wordline come from the macro's row decoder, enabled by
* the read enable as ports B and C are. Row 0's wordline carries both ports' access gates.
xdec OFF OFF OFF OFF READ READ WLA WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL SEN VDD VSS weiro_decoder
xwwla WLA VSS cparasitic C=11f
xwgate GATE VSS cparasitic C=30f

* LATCH THRESHOLD REPLICA
xlth QT DT ENI VDD VSS sg13g2_dlhq_1
vdt DT 0 0

.control
op
let vmax = v(vdd)
set vmax = $&vmax
dc vdt 0 $vmax 1m
let vth = -1
meas dc vth when v(xlth.db)=v(dt) cross=1
if vth < 0
  echo "latch threshold not found"
  quit 1
end
set vth = $&vth
echo "latch_threshold_v = $vth"

tran 5p 7n
let half = $vmax / 2
set half = $&half
let tsen = -1
let tread = -1
let topen = -1
let tend = -1
meas tran tsen when v(sen)=$half rise=1
meas tran tread when v(sen)=$half fall=1
meas tran topen when v(gate)=$half rise=1
meas tran tend when v(gate)=$half fall=1
if (tsen < 0) or (tread < tsen) or (topen < tsen) or (tend < topen) or (tread < tend)
  echo "sense enable or latch gate edges not found"
  quit 1
end
set tsen = $&tsen
set tread = $&tread
set topen = $&topen
set tend = $&tend

* DATA CHECK, LATCHES CLOSED
meas tran q0 find v(q0) at=6.9n
meas tran q1 find v(q1) at=6.9n
meas tran qb0 find v(qb0) at=6.9n
meas tran qb1 find v(qb1) at=6.9n
meas tran qf2 find v(qf2) at=6.9n
meas tran qf3 find v(qf3) at=6.9n
if (q0 < $half) or (qb0 < $half) or (qf2 < $half) or (q1 > $half) or (qb1 > $half) or (qf3 > $half)
  echo "read data wrong"
  quit 1
end

* FRESH WAKE, IDLEF FALLING FROM CLK
let tclk = -1
let twake = -1
meas tran tclk when v(clk)=$half rise=1
meas tran twake when v(idlef)=$half fall=1
if (tclk < 0) or (twake < tclk) or (twake > $tsen)
  echo "fresh wake not found before SEN"
  quit 1
end
let wake = (twake - tclk) * 1e9
let wakesen = ($tsen - twake) * 1e9

* OUT FROM THE LATCH THRESHOLD AS THE LATCH OPENS AND AS IT CLOSES, PER PORT
let a0 = -9
let a1 = -9
let b0 = -9
let b1 = -9
let f0 = -9
let f1 = -9
meas tran a0 find v(out0) at=$topen
meas tran a1 find v(out1) at=$topen
meas tran b0 find v(outb0) at=$topen
meas tran b1 find v(outb1) at=$topen
meas tran f0 find v(outf2) at=$topen
meas tran f1 find v(outf3) at=$topen
if (a0 < 0) or (a1 < 0) or (b0 < 0) or (b1 < 0) or (f0 < 0) or (f1 < 0)
  echo "OUT not found at the latch opening"
  quit 1
end
let opena = a0 - $vth
if $vth - a1 < opena
  let opena = $vth - a1
end
let openb = b0 - $vth
if $vth - b1 < openb
  let openb = $vth - b1
end
let openf = f0 - $vth
if $vth - f1 < openf
  let openf = $vth - f1
end
let open = opena
if openb < open
  let open = openb
end
if openf < open
  let open = openf
end
let a0 = -9
let a1 = -9
let b0 = -9
let b1 = -9
let f0 = -9
let f1 = -9
meas tran a0 find v(out0) at=$tend
meas tran a1 find v(out1) at=$tend
meas tran b0 find v(outb0) at=$tend
meas tran b1 find v(outb1) at=$tend
meas tran f0 find v(outf2) at=$tend
meas tran f1 find v(outf3) at=$tend
if (a0 < 0) or (a1 < 0) or (b0 < 0) or (b1 < 0) or (f0 < 0) or (f1 < 0)
  echo "OUT not found at the read end"
  quit 1
end
let margina = a0 - $vth
if $vth - a1 < margina
  let margina = $vth - a1
end
let marginb = b0 - $vth
if $vth - b1 < marginb
  let marginb = $vth - b1
end
let marginf = f0 - $vth
if $vth - f1 < marginf
  let marginf = $vth - f1
end
let margin = margina
if marginb < margin
  let margin = marginb
end
if marginf < margin
  let margin = marginf
end

* OUT PARKED ONCE THE PORT IS IDLE AGAIN
let park = -9
let park1 = -9
let parkf2 = -9
let parkf3 = -9
meas tran park max v(out0) from=6.7n to=7n
meas tran park1 max v(out1) from=6.7n to=7n
meas tran parkf2 max v(outf2) from=6.7n to=7n
meas tran parkf3 max v(outf3) from=6.7n to=7n
if park1 > park
  let park = park1
end
if parkf2 > park
  let park = parkf2
end
if parkf3 > park
  let park = parkf3
end
if (park < -0.05) or (park > 0.05)
  echo "OUT not parked at VSS after the read"
  quit 1
end

* OUT AGAINST THE DATA AFTER SEN, FROM ITS LEVEL AS SEN RISES
let s0 = -9
let m0 = -9
let sf0 = -9
let sf1 = -9
let mf0 = -9
let mf1 = -9
meas tran s0 find v(out0) at=$tsen
meas tran s1 find v(out1) at=$tsen
meas tran sb0 find v(outb0) at=$tsen
meas tran sb1 find v(outb1) at=$tsen
meas tran sf0 find v(outf2) at=$tsen
meas tran sf1 find v(outf3) at=$tsen
meas tran m0 min v(out0) from=$tsen to=$tend
meas tran m1 max v(out1) from=$tsen to=$tend
meas tran mb0 min v(outb0) from=$tsen to=$tend
meas tran mb1 max v(outb1) from=$tsen to=$tend
meas tran mf0 min v(outf2) from=$tsen to=$tend
meas tran mf1 max v(outf3) from=$tsen to=$tend
* A parked OUT may sit a few millivolts below VSS, so only the sentinel counts as missing.
if (s0 < -5) or (m0 < -5) or (sf0 < -5) or (sf1 < -5) or (mf0 < -5) or (mf1 < -5)
  echo "OUT levels after SEN not found"
  quit 1
end
let turn = s0 - m0
if sb0 - mb0 > turn
  let turn = sb0 - mb0
end
if m1 - s1 > turn
  let turn = m1 - s1
end
if mb1 - sb1 > turn
  let turn = mb1 - sb1
end
let turn = turn * 1000
let freshsen = sf0
if sf1 < freshsen
  let freshsen = sf1
end

* SEN TO OUT CROSSING THE LATCH THRESHOLD, WORSE OF PORTS A AND B
* OUT starts a few tens of millivolts below the threshold, so the crossing is taken 50 mV
* past it in the direction of the data.
let up = $vth + 0.05
let down = $vth - 0.05
set up = $&up
set down = $&down
let c0 = -1
let c1 = -1
let cb0 = -1
let cb1 = -1
* An OUT that is past the level from SEN to the read end counts as zero.
if m0 > $up
  let c0 = $tsen
else
  meas tran c0 when v(out0)=$up rise=last from=$tsen to=$tend
end
if mb0 > $up
  let cb0 = $tsen
else
  meas tran cb0 when v(outb0)=$up rise=last from=$tsen to=$tend
end
if m1 < $down
  let c1 = $tsen
else
  meas tran c1 when v(out1)=$down fall=last from=$tsen to=$tend
end
if mb1 < $down
  let cb1 = $tsen
else
  meas tran cb1 when v(outb1)=$down fall=last from=$tsen to=$tend
end
let cf0 = -1
let cf1 = -1
if mf0 > $up
  let cf0 = $tsen
else
  meas tran cf0 when v(outf2)=$up rise=last from=$tsen to=$tend
end
if mf1 < $down
  let cf1 = $tsen
else
  meas tran cf1 when v(outf3)=$down fall=last from=$tsen to=$tend
end
if (c0 < 0) or (c1 < 0) or (cb0 < 0) or (cb1 < 0) or (cf0 < 0) or (cf1 < 0)
  echo "OUT did not cross the latch threshold"
  quit 1
end
let zero = c0
if cb0 > zero
  let zero = cb0
end
let one = c1
if cb1 > one
  let one = cb1
end
let zerof = (cf0 - $tsen) * 1e9
let onef = (cf1 - $tsen) * 1e9
let zero = (zero - $tsen) * 1e9
let one = (one - $tsen) * 1e9

* BITLINE SWING IN THE READ PHASE
meas tran max0 max v(bl0) from=$tsen to=$tread
meas tran min0 min v(bl0) from=$tsen to=$tread
meas tran max1 max v(bl1) from=$tsen to=$tread
meas tran min1 min v(bl1) from=$tsen to=$tread
let swing = (max0 - min0) * 1000
if (max1 - min1) * 1000 > swing
  let swing = (max1 - min1) * 1000
end

* READ CURRENT PER AMPLIFIER, CELLS AND DUMMIES INCLUDED
let iamp = -1
let icell = 1
meas tran iamp avg i(vamp) from=$tsen to=$tread
meas tran icell avg i(vcell) from=$tsen to=$tread
if iamp < 0
  echo "read current not found"
  quit 1
end
let idd = (iamp + icell) / 4 * 1e6
* restore phase, EQ high
let teq = -1
let irest = -1
meas tran teq when v(eq)=$half fall=1
if teq < 1.5e-9
  echo "restore phase not found"
  quit 1
end
set teq = $&teq
meas tran irest avg i(vamp) from=1.2n to=$teq
if irest < 0
  echo "restore current not found"
  quit 1
end
let irest = irest / 4 * 1e6
let tlatch = (topen - tsen) * 1e9

* IDLE CURRENT INTO A BITLINE AT VSS
let iidle = i(vidle)[length(i(vidle)) - 1] * 1e6

echo "senseread_margin_v = $&margin"
echo "senseread_margin_a_v = $&margina"
echo "senseread_margin_b_v = $&marginb"
echo "senseread_margin_fresh_v = $&marginf"
echo "senseread_open_v = $&open"
echo "senseread_open_a_v = $&opena"
echo "senseread_open_b_v = $&openb"
echo "senseread_open_fresh_v = $&openf"
echo "senseread_fresh_wake_ns = $&wake"
echo "senseread_fresh_restore_ns = $&wakesen"
echo "senseread_fresh_out_at_sen_v = $&freshsen"
echo "senseread_fresh_zero_ns = $&zerof"
echo "senseread_fresh_one_ns = $&onef"
echo "senseread_latch_ns = $&tlatch"
echo "senseread_restore_ua = $&irest"
echo "senseread_zero_ns = $&zero"
echo "senseread_one_ns = $&one"
echo "senseread_turn_mv = $&turn"
echo "senseread_idd_ua = $&idd"
echo "sense_swing_mv = $&swing"
echo "sense_idle_ua = $&iidle"
.endc
.end
