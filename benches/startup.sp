Bitline bias settling after power-up and after standby release
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_reservoir.spice

* BIAS, TWO REAL AMPLIFIERS AND THE LUMPED REST
xbias EN VBN VBP VDD VSS weiro_blbias
xs0 BL0 REF0 OUT0 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xs1 BL1 REF1 OUT1 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xidle IDLE SEN EQ VDD VSS sg13g2_nor2_1
xwb0 BL0 VSS cparasitic C=8.3f
xwb1 BL1 VSS cparasitic C=8.3f
xwr0 REF0 VSS cparasitic C=1.0f
xwr1 REF1 VSS cparasitic C=1.0f
* the other 46 amplifiers and 16 write-driver holds, about 80 fF each on each bias line
xrestn VBN VSS cparasitic C=3.9p
xrestp VBP VSS cparasitic C=3.9p
xreservoir VBN VBP VDD VSS weiro_reservoir

* SUPPLY RAMP, THEN STANDBY FROM 6 US TO 8 US
vdd VDD 0 pwl(0 0 100n {vdd})
vss VSS 0 0
ven ENI 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vsen SENI 0 0
veq EQI 0 0
xben EN ENI VDD VSS sg13g2_buf_2
xbsen SEN SENI VDD VSS sg13g2_buf_2
xbeq EQ EQI VDD VSS sg13g2_buf_2

.control
tran 1n 14u
meas tran vend1 find v(bl0) at=5.9u
meas tran vend2 find v(bl0) at=13.9u

* last exit from the 5 mV band after each event
let dev1 = abs(v(bl0) - vend1)
let dev2 = abs(v(bl0) - vend2)
meas tran out1 when dev1=5m cross=last from=100n to=5.9u
meas tran out2 when dev2=5m cross=last from=8u to=13.9u
let ramp_ns = (out1 - 100n) * 1e9
let wake_ns = (out2 - 8u) * 1e9
let worst = ramp_ns
if wake_ns > ramp_ns
  let worst = wake_ns
end
let bl_mv = vend2 * 1000
echo "settle_ramp_ns = $&ramp_ns"
echo "settle_wake_ns = $&wake_ns"
echo "bl_final_mv = $&bl_mv"
echo "settle_ns = $&worst"
.endc
.end
