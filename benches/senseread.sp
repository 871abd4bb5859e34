Sense amplifier reads of a stored 0 and a stored 1 through a column load
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice

* BIAS
xbias EN VBN VBP VDD VSS weiro_blbias
.nodeset v(vbn)={vdd-0.1} v(vbp)=0.12 v(xbias.vbl)={vdd/2}
* The delay chain needs its idle levels, or the operating point fails at ss_cold.
.nodeset v(tl1)=0 v(tap)=0 v(end)=0 v(readd)=0
.nodeset v(crep1)=0 v(crep2)=0 v(crep3)=0 v(clkd)=0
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
xwref0 REF0 VSS cparasitic C=1.0f
xwref1 REF1 VSS cparasitic C=1.0f

* PORT-B AMPLIFIERS, READING THE SAME NODE
xsb0 RB0 REFB0 OUTB0 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xsb1 RB1 REFB1 OUTB1 SEN EQ IDLE VBN VBP VDDA VSS weiro_sense
xdb0 REFB0 DWL VDD VSS weiro_dummy
xdb1 REFB1 DWL VDD VSS weiro_dummy
xlb0 QB0 OUTB0 GATE VDD VSS sg13g2_dlhq_1
xlb1 QB1 OUTB1 GATE VDD VSS sg13g2_dlhq_1
xwrefb0 REFB0 VSS cparasitic C=1.0f
xwrefb1 REFB1 VSS cparasitic C=1.0f

* COLUMNS, ROW 0 SELECTED, THE OTHER 15 CELLS HOLD THE OPPOSITE DATA
* The selected cells take their supply through vcell, so that a stored 1 counts in the read current.
xsel0 BL0 BLAB0 RB0 RC0 WLA WLB VSS VDDC VSS weiro_bitcell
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
xsel1 BL1 BLAB1 RB1 RC1 WLA WLB VSS VDDC VSS weiro_bitcell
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

* IDLE AMPLIFIER WITH ITS BITLINE AT VSS, AS A WRITE DRIVER LEAVES IT
xsi BLI REFI OUTI OFF OFF IDLEI VBN VBP VDD VSS weiro_sense
xli QI OUTI OFF VDD VSS sg13g2_dlhq_1
xwrefi REFI VSS cparasitic C=1.0f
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
xrep1 crep1 CLK VDD VSS sg13g2_dlygate4sd3_1
xrep2 crep2 crep1 VDD VSS sg13g2_dlygate4sd3_1
xrep3 crep3 crep2 VDD VSS sg13g2_dlygate4sd1_1
xrep4 CLKD crep3 VDD VSS sg13g2_dlygate4sd1_1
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
xreadd READD READ VDD VSS sg13g2_dlygate4sd1_1
xbsen SEN READD VDD VSS sg13g2_buf_2
xbdwl DWL READD VDD VSS sg13g2_buf_2
xbwla WLA READD VDD VSS sg13g2_buf_4
xbwlb WLB READD VDD VSS sg13g2_buf_4
xwwla WLA VSS cparasitic C=11f
xwgate GATE VSS cparasitic C=30f
xwwlb WLB VSS cparasitic C=11f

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
if (q0 < $half) or (qb0 < $half) or (q1 > $half) or (qb1 > $half)
  echo "read data wrong"
  quit 1
end

* OUT FROM THE LATCH THRESHOLD AS THE LATCH OPENS AND AS IT CLOSES
let a0 = -9
let a1 = -9
let b0 = -9
let b1 = -9
meas tran a0 find v(out0) at=$topen
meas tran a1 find v(out1) at=$topen
meas tran b0 find v(outb0) at=$topen
meas tran b1 find v(outb1) at=$topen
if (a0 < 0) or (a1 < 0) or (b0 < 0) or (b1 < 0)
  echo "OUT not found at the latch opening"
  quit 1
end
let open = a0 - $vth
if b0 - $vth < open
  let open = b0 - $vth
end
if $vth - a1 < open
  let open = $vth - a1
end
if $vth - b1 < open
  let open = $vth - b1
end
let a0 = -9
let a1 = -9
let b0 = -9
let b1 = -9
meas tran a0 find v(out0) at=$tend
meas tran a1 find v(out1) at=$tend
meas tran b0 find v(outb0) at=$tend
meas tran b1 find v(outb1) at=$tend
if (a0 < 0) or (a1 < 0) or (b0 < 0) or (b1 < 0)
  echo "OUT not found at the read end"
  quit 1
end
let margin = a0 - $vth
if b0 - $vth < margin
  let margin = b0 - $vth
end
if $vth - a1 < margin
  let margin = $vth - a1
end
if $vth - b1 < margin
  let margin = $vth - b1
end

* OUT PARKED ONCE THE PORT IS IDLE AGAIN
let park = -9
meas tran park max v(out0) from=6.7n to=7n
meas tran park1 max v(out1) from=6.7n to=7n
if park1 > park
  let park = park1
end
if (park < -0.05) or (park > 0.05)
  echo "OUT not parked at VSS after the read"
  quit 1
end

* OUT AGAINST THE DATA AFTER SEN, FROM ITS LEVEL AS SEN RISES
let s0 = -9
let m0 = -9
meas tran s0 find v(out0) at=$tsen
meas tran s1 find v(out1) at=$tsen
meas tran sb0 find v(outb0) at=$tsen
meas tran sb1 find v(outb1) at=$tsen
meas tran m0 min v(out0) from=$tsen to=$tend
meas tran m1 max v(out1) from=$tsen to=$tend
meas tran mb0 min v(outb0) from=$tsen to=$tend
meas tran mb1 max v(outb1) from=$tsen to=$tend
if (s0 < 0) or (m0 < 0)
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
if (c0 < 0) or (c1 < 0) or (cb0 < 0) or (cb1 < 0)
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
echo "senseread_open_v = $&open"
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
