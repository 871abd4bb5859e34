Sense amplifier read of stored 0 and stored 1 through a column load
.options method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* BIAS
xbias EN VBN VBP VDD VSS weiro_blbias
* the other amplifiers and write-driver holds on the bias lines
xrestn VBN VSS cparasitic C=3.8p
xrestp VBP VSS cparasitic C=3.8p

* PORT-A AMPLIFIERS, COLUMN 0 READS A STORED 0 AND COLUMN 1 A STORED 1
xsa0 BL0 REF0 OUT0 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xsa1 BL1 REF1 OUT1 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xda0 REF0 DWL VDD VSS weiro_dummy
xda1 REF1 DWL VDD VSS weiro_dummy
xla0 Q0 OUT0 SEN VDD VSS sg13g2_dlhq_1
xla1 Q1 OUT1 SEN VDD VSS sg13g2_dlhq_1
xwref0 REF0 VSS cparasitic C=1.0f
xwref1 REF1 VSS cparasitic C=1.0f

* PORT-B AMPLIFIERS, READING THE SAME NODE
xsb0 RB0 REFB0 OUTB0 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xsb1 RB1 REFB1 OUTB1 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xdb0 REFB0 DWL VDD VSS weiro_dummy
xdb1 REFB1 DWL VDD VSS weiro_dummy
xlb0 QB0 OUTB0 SEN VDD VSS sg13g2_dlhq_1
xlb1 QB1 OUTB1 SEN VDD VSS sg13g2_dlhq_1
xwrefb0 REFB0 VSS cparasitic C=1.0f
xwrefb1 REFB1 VSS cparasitic C=1.0f

* COLUMNS, ROW 0 SELECTED, THE OTHER 15 CELLS HOLD THE OPPOSITE DATA
xsel0 BL0 BLAB0 RB0 RC0 WLA WLB VSS VDD VSS weiro_bitcell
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
xsel1 BL1 BLAB1 RB1 RC1 WLA WLB VSS VDD VSS weiro_bitcell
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
xidle IDLE SEN EQ VDD VSS sg13g2_nor2_1
xidlei IDLEI OFF OFF VDD VSS sg13g2_nor2_1
xli QI OUTI OFF VDD VSS sg13g2_dlhq_1
xwrefi REFI VSS cparasitic C=1.0f
vidle BLI 0 0

* CONTROLS THROUGH KIT BUFFERS, RESTORE 1.0 TO 1.8 NS, READ 1.8 TO 5.8 NS
vdd VDD 0 {vdd}
vss VSS 0 0
von ENI 0 {vdd}
vzero ZERO 0 0
veq EQI 0 pwl(0 0 1n 0 1.07n {vdd} 1.8n {vdd} 1.87n 0)
vsen SENI 0 pwl(0 0 1.8n 0 1.87n {vdd} 5.8n {vdd} 5.87n 0)
xben EN ENI VDD VSS sg13g2_buf_2
xboff OFF ZERO VDD VSS sg13g2_buf_2
xbeq EQ EQI VDD VSS sg13g2_buf_2
xbsen SEN SENI VDD VSS sg13g2_buf_2
xbdwl DWL SENI VDD VSS sg13g2_buf_2
xbwla WLA SENI VDD VSS sg13g2_buf_4
xbwlb WLB SENI VDD VSS sg13g2_buf_4
xwwla WLA VSS cparasitic C=11f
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
let vhigh = $vth + 0.15
let vlow = $vth - 0.15
set vhigh = $&vhigh
set vlow = $&vlow
echo "latch_threshold_v = $vth"

tran 5p 7n
let half = $vmax / 2
set half = $&half
let tsen = -1
let tend = -1
meas tran tsen when v(sen)=$half rise=1
meas tran tend when v(sen)=$half fall=1
if (tsen < 0) or (tend < 0)
  echo "sense enable edges not found"
  quit 1
end
set tsen = $&tsen
set tend = $&tend

* DATA CHECK, LATCHES CLOSED
meas tran q0 find v(q0) at=6.8n
meas tran q1 find v(q1) at=6.8n
meas tran qb0 find v(qb0) at=6.8n
meas tran qb1 find v(qb1) at=6.8n
if (q0 < $half) or (qb0 < $half) or (q1 > $half) or (qb1 > $half)
  echo "read data wrong"
  quit 1
end

* BITLINE SWING IN THE READ PHASE
meas tran max0 max v(bl0) from=$tsen to=$tend
meas tran min0 min v(bl0) from=$tsen to=$tend
meas tran max1 max v(bl1) from=$tsen to=$tend
meas tran min1 min v(bl1) from=$tsen to=$tend
meas tran maxb0 max v(rb0) from=$tsen to=$tend
meas tran minb0 min v(rb0) from=$tsen to=$tend
meas tran maxb1 max v(rb1) from=$tsen to=$tend
meas tran minb1 min v(rb1) from=$tsen to=$tend
let swing0 = (max0 - min0) * 1000
let swing1 = (max1 - min1) * 1000
let swingb0 = (maxb0 - minb0) * 1000
let swingb1 = (maxb1 - minb1) * 1000
let swing = swing0
if swing1 > swing
  let swing = swing1
end
echo "sense_swing0_mv = $&swing0"
echo "sense_swing1_mv = $&swing1"
echo "sense_swing_b0_mv = $&swingb0"
echo "sense_swing_b1_mv = $&swingb1"

* OUT PAST THE LATCH THRESHOLD BY 0.15 V
let t0 = -1
let t1 = -1
* An OUT that stays past its level for the whole read phase counts as a zero delay.
meas tran out0min min v(out0) from=$tsen to=$tend
meas tran out1max max v(out1) from=$tsen to=$tend
meas tran out0end find v(out0) at=$tend
meas tran out1end find v(out1) at=$tend
if (out0end < $vhigh) or (out1end > $vlow)
  echo "OUT did not pass the latch threshold"
  quit 1
end
let t0 = $tsen
let t1 = $tsen
if out0min < $vhigh
  meas tran t0 when v(out0)=$vhigh cross=last from=$tsen to=$tend
end
if out1max > $vlow
  meas tran t1 when v(out1)=$vlow cross=last from=$tsen to=$tend
end
let delay0 = (t0 - $tsen) * 1e9
let delay1 = (t1 - $tsen) * 1e9
let delay = delay0
if delay1 > delay
  let delay = delay1
end
meas tran outeq0 find v(out0) at=$tsen
echo "sense_delay0_ns = $&delay0"
echo "sense_delay1_ns = $&delay1"
echo "out_restored_v = $&outeq0"

* IDLE CURRENT INTO A BITLINE AT VSS
let iidle = i(vidle)[length(i(vidle)) - 1] * 1e6
echo "sense_idle_ua = $&iidle"
echo "sense_swing_mv = $&swing"
echo "sense_delay_ns = $&delay"
.endc
.end
