Row decoder: wordline delay, replica skew and glitch on unselected rows
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_decoder.spice
.options method=gear reltol=1e-4
.csparam vdd={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0

* ADDRESS AND PHASES
* rows in the order 0 15 5 10 3 12 6 9 1 14 7 8 2 13 4 11, 4 ns a cycle, mostly complementary steps
* EN falls at the edge that launches the next address, as a write phase does
va3 a3_src 0 pwl(0.000n 0 4.300n 0 4.350n {1*vdd} 8.300n {1*vdd} 8.350n 0 12.300n 0 12.350n {1*vdd} 16.300n {1*vdd} 16.350n 0 20.300n 0 20.350n {1*vdd} 24.300n {1*vdd} 24.350n 0 28.300n 0 28.350n {1*vdd} 32.300n {1*vdd} 32.350n 0 36.300n 0 36.350n {1*vdd} 40.300n {1*vdd} 40.350n 0 44.300n 0 44.350n {1*vdd} 48.300n {1*vdd} 48.350n 0 52.300n 0 52.350n {1*vdd} 56.300n {1*vdd} 56.350n 0 60.300n 0 60.350n {1*vdd})
xba3 A3 a3_src VDD VSS sg13g2_buf_2
va2 a2_src 0 pwl(0.000n 0 4.300n 0 4.350n {1*vdd} 12.300n {1*vdd} 12.350n 0 20.300n 0 20.350n {1*vdd} 28.300n {1*vdd} 28.350n 0 36.300n 0 36.350n {1*vdd} 44.300n {1*vdd} 44.350n 0 52.300n 0 52.350n {1*vdd} 60.300n {1*vdd} 60.350n 0)
xba2 A2 a2_src VDD VSS sg13g2_buf_2
va1 a1_src 0 pwl(0.000n 0 4.300n 0 4.350n {1*vdd} 8.300n {1*vdd} 8.350n 0 12.300n 0 12.350n {1*vdd} 20.300n {1*vdd} 20.350n 0 24.300n 0 24.350n {1*vdd} 28.300n {1*vdd} 28.350n 0 36.300n 0 36.350n {1*vdd} 44.300n {1*vdd} 44.350n 0 48.300n 0 48.350n {1*vdd} 52.300n {1*vdd} 52.350n 0 60.300n 0 60.350n {1*vdd})
xba1 A1 a1_src VDD VSS sg13g2_buf_2
va0 a0_src 0 pwl(0.000n 0 4.300n 0 4.350n {1*vdd} 12.300n {1*vdd} 12.350n 0 16.300n 0 16.350n {1*vdd} 20.300n {1*vdd} 20.350n 0 28.300n 0 28.350n {1*vdd} 36.300n {1*vdd} 36.350n 0 40.300n 0 40.350n {1*vdd} 44.300n {1*vdd} 44.350n 0 52.300n 0 52.350n {1*vdd} 56.300n {1*vdd} 56.350n 0 60.300n 0 60.350n {1*vdd})
xba0 A0 a0_src VDD VSS sg13g2_buf_2
ven en_src 0 pwl(0.000n 0 1.000n 0 1.050n {1*vdd} 4.000n {1*vdd} 4.050n 0 5.000n 0 5.050n {1*vdd} 8.000n {1*vdd} 8.050n 0 9.000n 0 9.050n {1*vdd} 12.000n {1*vdd} 12.050n 0 13.000n 0 13.050n {1*vdd} 16.000n {1*vdd} 16.050n 0 17.000n 0 17.050n {1*vdd} 20.000n {1*vdd} 20.050n 0 21.000n 0 21.050n {1*vdd} 24.000n {1*vdd} 24.050n 0 25.000n 0 25.050n {1*vdd} 28.000n {1*vdd} 28.050n 0 29.000n 0 29.050n {1*vdd} 32.000n {1*vdd} 32.050n 0 33.000n 0 33.050n {1*vdd} 36.000n {1*vdd} 36.050n 0 37.000n 0 37.050n {1*vdd} 40.000n {1*vdd} 40.050n 0 41.000n 0 41.050n {1*vdd} 44.000n {1*vdd} 44.050n 0 45.000n 0 45.050n {1*vdd} 48.000n {1*vdd} 48.050n 0 49.000n 0 49.050n {1*vdd} 52.000n {1*vdd} 52.050n 0 53.000n 0 53.050n {1*vdd} 56.000n {1*vdd} 56.050n 0 57.000n 0 57.050n {1*vdd} 60.000n {1*vdd} 60.050n 0 61.000n 0 61.050n {1*vdd} 64.000n {1*vdd} 64.050n 0)
xben EN en_src VDD VSS sg13g2_buf_4
vren ren_src 0 pwl(0.000n 0 1.000n 0 1.050n {1*vdd} 3.000n {1*vdd} 3.050n 0 5.000n 0 5.050n {1*vdd} 7.000n {1*vdd} 7.050n 0 9.000n 0 9.050n {1*vdd} 11.000n {1*vdd} 11.050n 0 13.000n 0 13.050n {1*vdd} 15.000n {1*vdd} 15.050n 0 17.000n 0 17.050n {1*vdd} 19.000n {1*vdd} 19.050n 0 21.000n 0 21.050n {1*vdd} 23.000n {1*vdd} 23.050n 0 25.000n 0 25.050n {1*vdd} 27.000n {1*vdd} 27.050n 0 29.000n 0 29.050n {1*vdd} 31.000n {1*vdd} 31.050n 0 33.000n 0 33.050n {1*vdd} 35.000n {1*vdd} 35.050n 0 37.000n 0 37.050n {1*vdd} 39.000n {1*vdd} 39.050n 0 41.000n 0 41.050n {1*vdd} 43.000n {1*vdd} 43.050n 0 45.000n 0 45.050n {1*vdd} 47.000n {1*vdd} 47.050n 0 49.000n 0 49.050n {1*vdd} 51.000n {1*vdd} 51.050n 0 53.000n 0 53.050n {1*vdd} 55.000n {1*vdd} 55.050n 0 57.000n 0 57.050n {1*vdd} 59.000n {1*vdd} 59.050n 0 61.000n 0 61.050n {1*vdd} 63.000n {1*vdd} 63.050n 0)
xbren REN ren_src VDD VSS sg13g2_buf_4

* DECODER
xdec A3 A2 A1 A0 EN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL SEN VDD VSS weiro_decoder

* LOADS
* 16 port-A cells a row, two 0.3/0.13 access gates each, channel to VSS as the largest case
xlw0 VSS WL0 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw1 VSS WL1 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw2 VSS WL2 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw3 VSS WL3 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw4 VSS WL4 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw5 VSS WL5 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw6 VSS WL6 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw7 VSS WL7 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw8 VSS WL8 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw9 VSS WL9 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw10 VSS WL10 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw11 VSS WL11 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw12 VSS WL12 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw13 VSS WL13 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw14 VSS WL14 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xlw15 VSS WL15 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
xldwl VSS DWL VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
* 16 sense enables, each an 8 um MSN and a 1/1 um inverter
xlsn VSS SEN VSS VSS sg13_lv_nmos w=144u l=0.13u ng=80
xlsp VDD SEN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16

.save v(EN) v(REN) v(DWL) v(SEN) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
.save v(xdec.SELN0) v(xdec.SELN1) v(xdec.SELN2) v(xdec.SELN3) v(xdec.SELN4) v(xdec.SELN5) v(xdec.SELN6) v(xdec.SELN7) v(xdec.SELN8) v(xdec.SELN9) v(xdec.SELN10) v(xdec.SELN11) v(xdec.SELN12) v(xdec.SELN13) v(xdec.SELN14) v(xdec.SELN15)
.tran 10p 65n

.control
run
let half = vdd / 2
let seq = vector(16)
let seq[0] = 0
let seq[1] = 15
let seq[2] = 5
let seq[3] = 10
let seq[4] = 3
let seq[5] = 12
let seq[6] = 6
let seq[7] = 9
let seq[8] = 1
let seq[9] = 14
let seq[10] = 7
let seq[11] = 8
let seq[12] = 2
let seq[13] = 13
let seq[14] = 4
let seq[15] = 11
let period = 4e-9
let wl_worst = -1
let skew = 0
let drive_worst = -1
let sen_skew = 0
let ok = 1
let c = 0
while c < 16
  let tstart = c * period + 0.5e-9
  let k = seq[c]
  set row = "$&k"
  let d_row = -1
  let t_row = -1
  let t_dummy = -1
  let t_sense = -1
  let d_drive = -1
  meas tran d_row trig v(EN) val=$&half rise=1 td=$&tstart targ v(WL$row) val=$&half rise=1 td=$&tstart
  meas tran t_row when v(WL$row)=$&half rise=1 td=$&tstart
  meas tran t_dummy when v(DWL)=$&half rise=1 td=$&tstart
  meas tran t_sense when v(SEN)=$&half rise=1 td=$&tstart
  meas tran d_drive trig v(xdec.SELN$row) val=$&half fall=1 td=$&tstart targ v(WL$row) val=$&half rise=1 td=$&tstart
  if (d_row < 0) or (t_row < 0) or (t_dummy < 0) or (t_sense < 0) or (d_drive < 0)
    let ok = 0
  end
  if d_drive > drive_worst
    let drive_worst = d_drive
  end
  if d_row > wl_worst
    let wl_worst = d_row
    let skew = t_dummy - t_row
    let sen_skew = t_sense - t_row
  end
  let c = c + 1
end

* GLITCH
* a row is excused from its own EN rise until its fall after the next edge
let glitch = 0
let mask = (time gt 0.5e-9) * ((time lt 0.8e-9) + (time gt 4.8e-9))
let g = vecmax(abs(v(WL0)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 32.8e-9) + (time gt 36.8e-9))
let g = vecmax(abs(v(WL1)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 48.8e-9) + (time gt 52.8e-9))
let g = vecmax(abs(v(WL2)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 16.8e-9) + (time gt 20.8e-9))
let g = vecmax(abs(v(WL3)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 56.8e-9) + (time gt 60.8e-9))
let g = vecmax(abs(v(WL4)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 8.8e-9) + (time gt 12.8e-9))
let g = vecmax(abs(v(WL5)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 24.8e-9) + (time gt 28.8e-9))
let g = vecmax(abs(v(WL6)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 40.8e-9) + (time gt 44.8e-9))
let g = vecmax(abs(v(WL7)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 44.8e-9) + (time gt 48.8e-9))
let g = vecmax(abs(v(WL8)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 28.8e-9) + (time gt 32.8e-9))
let g = vecmax(abs(v(WL9)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 12.8e-9) + (time gt 16.8e-9))
let g = vecmax(abs(v(WL10)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 60.8e-9) + (time gt 64.8e-9))
let g = vecmax(abs(v(WL11)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 20.8e-9) + (time gt 24.8e-9))
let g = vecmax(abs(v(WL12)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 52.8e-9) + (time gt 56.8e-9))
let g = vecmax(abs(v(WL13)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 36.8e-9) + (time gt 40.8e-9))
let g = vecmax(abs(v(WL14)) * mask)
if g > glitch
  let glitch = g
end
let mask = (time gt 0.5e-9) * ((time lt 4.8e-9) + (time gt 8.8e-9))
let g = vecmax(abs(v(WL15)) * mask)
if g > glitch
  let glitch = g
end

if ok > 0
  let dec_wl_ns = wl_worst * 1e9
  let dec_skew_ns = skew * 1e9
  let dec_glitch_mv = glitch * 1e3
  let dec_sen_skew_ns = sen_skew * 1e9
  let dec_drv_ns = drive_worst * 1e9
  print dec_wl_ns dec_skew_ns dec_glitch_mv dec_sen_skew_ns dec_drv_ns
end
.endc
.end
