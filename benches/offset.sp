Sense amplifier trip current against the cell window
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice

* BIAS, AMPLIFIER, DUMMY AND LATCH
xbias EN VBN VBP VDD VSS weiro_blbias
xsense BL REF OUT SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xidle IDLE SEN EQ VDD VSS sg13g2_nor2_1
xdummy REFD DWL VDD VSS weiro_dummy
vdummy REF REFD 0
xlatch Q OUT GATE VDD VSS sg13g2_dlhq_1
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
xbgate GATE ON VDD VSS sg13g2_buf_2

* WINDOW CELLS, SETTLED BY A SHORT TRANSIENT FROM THEIR STORED STATES, PORT A READING WITH PORT B ON THE SAME NODE
* The cell lines are held at the bias divider's VBL by ammeters on a follower of that node.
evbl HOLD VSS xbias.VBL VSS 1
xzero BLA0 BLAB0 RBLB0 RBLC0 WLON WLON VSS VDD VSS weiro_bitcell
xone BLA1 BLAB1 RBLB1 RBLC1 WLON WLON VSS VDD VSS weiro_bitcell
xbwl WLON ON VDD VSS sg13g2_buf_2
vzero HOLD BLA0 0
vone HOLD BLA1 0
vzerob HOLD RBLB0 0
voneb HOLD RBLB1 0
xwab0 BLAB0 VSS cparasitic C=8.3f
xwab1 BLAB1 VSS cparasitic C=8.3f
rab0 BLAB0 HOLD 1G
rab1 BLAB1 HOLD 1G
vrc0 RBLC0 HOLD 0
vrc1 RBLC1 HOLD 0
.ic v(xzero.Q)=0 v(xzero.QB)={vdd} v(xone.Q)={vdd} v(xone.QB)=0

* LATCH THRESHOLD REPLICA
xlth QT DT ON VDD VSS sg13g2_dlhq_1
vdt DT 0 0

.control
tran 10p 5n
let vmax = v(vdd)[length(v(vdd)) - 1]
let izero = i(vzero)[length(v(vdd)) - 1]
let ione = -i(vone)[length(v(vdd)) - 1]
let stop = 2 * izero
set vmax = $&vmax
set izero = $&izero
set ione = $&ione
set stop = $&stop
let izero_ua = $izero * 1e6
let ione_ua = $ione * 1e6
echo "i0_ua = $&izero_ua"
echo "i1_ua = $&ione_ua"
if $ione <= 0
  echo "stored 1 cell lost its data"
  quit 1
end

dc vdt 0 $vmax 1m
let vth = -1
meas dc vth when v(xlth.db)=v(dt) cross=1
if vth < 0
  echo "latch threshold not found"
  quit 1
end
set vth = $&vth
echo "latch_threshold_v = $vth"

dc itest 0 $stop 0.1u
let itrip = -1
meas dc itrip when v(out)=$vth cross=1
if itrip < 0
  echo "trip current not found"
  quit 1
end
let pct = (itrip - ($izero - $ione) / 2) / (($izero + $ione) / 2) * 100
let idummy = i(vdummy)[0]
let amp = (itrip - idummy) * 1e6
let idummy_ua = idummy * 1e6
let itrip_ua = itrip * 1e6
echo "dummy_ua = $&idummy_ua"
echo "amp_offset_ua = $&amp"
echo "trip_ua = $&itrip_ua"
echo "offset_pct = $&pct"
.endc
.end
