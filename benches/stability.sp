Bitline bias loop phase margin in three load states
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_reservoir.spice

* BIAS AND FOUR REAL SENSE AMPLIFIERS WITH THEIR LINES
xbias EN VBN VBP VDD VSS weiro_blbias
xs0 BL0 REF0 OUT0 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xs1 BL1 REF1 OUT1 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xs2 BL2 REF2 OUT2 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xs3 BL3 REF3 OUT3 SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xidle IDLE SEN EQ VDD VSS sg13g2_nor2_1
xd0 REF0 DWL VDD VSS weiro_dummy
xd1 REF1 DWL VDD VSS weiro_dummy
xd2 REF2 DWL VDD VSS weiro_dummy
xd3 REF3 DWL VDD VSS weiro_dummy
xwb0 BL0 VSS cparasitic C=8.3f
xwb1 BL1 VSS cparasitic C=8.3f
xwb2 BL2 VSS cparasitic C=8.3f
xwb3 BL3 VSS cparasitic C=8.3f
xwr0 REF0 VSS cparasitic C=1.0f
xwr1 REF1 VSS cparasitic C=1.0f
xwr2 REF2 VSS cparasitic C=1.0f
xwr3 REF3 VSS cparasitic C=1.0f

* The other 44 amplifiers and the 16 write-driver holds are lumped as kit parasitic capacitors:
* about 80 fF of common-gate and hold gate area per amplifier on each bias line.
xrestn VBN VSS cparasitic C=3.8p
xrestp VBP VSS cparasitic C=3.8p
xreservoir VBN VBP VDD VSS weiro_reservoir

* CONTROLS THROUGH KIT BUFFERS
vdd VDD 0 {vdd}
vss VSS 0 0
von ON 0 {vdd}
vsen SENI 0 {vdd}
veq EQI 0 0
xben EN ON VDD VSS sg13g2_buf_2
xbsen SEN SENI VDD VSS sg13g2_buf_2
xbeq EQ EQI VDD VSS sg13g2_buf_2
xbdwl DWL SENI VDD VSS sg13g2_buf_2

* LOOP BREAK
* Middlebrook current injection at each bias line. The amplifier drives the line through the
* kit resistor RZN (RZP), so the current into the driver is the voltage across it over its
* resistance, taken from an identical resistor below. The driver's impedance is far above the
* line's, so the current ratio is the loop gain.
iinjn VSS VBN dc 0 ac 0
iinjp VSS VBP dc 0 ac 0
xrcal RC VSS VSS rppd w=0.5u l=5u m=1 b=0
ical VSS RC 1u

.control
op
let vmax = v(vdd)
let rz = v(rc) / 1u
set vmax = $&vmax
set rz = $&rz
set worst = 1000

* SENSE STATE
alter vsen dc = $vmax
alter veq dc = 0
alter @iinjn[acmag] = 1
alter @iinjp[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbn) - v(xbias.vbna)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_n_sense_deg = $&pm"
echo "unity_n_sense_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbp) - v(xbias.vbpa)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_p_sense_deg = $&pm"
echo "unity_p_sense_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end

* IDLE STATE
alter vsen dc = 0
alter veq dc = 0
alter @iinjn[acmag] = 1
alter @iinjp[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbn) - v(xbias.vbna)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_n_idle_deg = $&pm"
echo "unity_n_idle_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbp) - v(xbias.vbpa)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_p_idle_deg = $&pm"
echo "unity_p_idle_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end

* RESTORE STATE
alter vsen dc = 0
alter veq dc = $vmax
alter @iinjn[acmag] = 1
alter @iinjp[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbn) - v(xbias.vbna)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_n_restore_deg = $&pm"
echo "unity_n_restore_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 0
ac dec 20 1k 10g
let idrive = (v(vbp) - v(xbias.vbpa)) / $rz
let loop = idrive / (1 - idrive)
let gain = mag(loop)
let lag = 180 / pi * (cph(loop)[0] - cph(loop))
let unity = -1
meas ac unity when gain=1 fall=1
if unity < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac lagu find lag at=$&unity
let pm = 180 - lagu
let unity_mhz = unity / 1e6
echo "pm_p_restore_deg = $&pm"
echo "unity_p_restore_mhz = $&unity_mhz"
if pm < $worst
  set worst = $&pm
end

echo "phase_margin_deg = $worst"
.endc
.end
