Sense amplifier trip current against the cell window, and a read through the self-timed read end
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
xwout OUT VSS cparasitic C=10f
itest BL VSS 0

* PORT-A AMPLIFIER, ITS BITLINE WITH THE IDLE WRITE DRIVER
xsensew BLW REFW OUTW SEN EQ IDLE VBN VBP VDD VSS weiro_sense
xdummyw REFWD DWL VDD VSS weiro_dummy
vdummyw REFW REFWD 0
xlatchw QW OUTW GATE VDD VSS sg13g2_dlhq_1
xwdw BLW BLABW EQ EQ SEN EQ VBN VBP VDD VSS weiro_wdrv
xwblw BLW VSS cparasitic C=8.3f
xwblabw BLABW VSS cparasitic C=8.3f
xwrefw REFW VSS cparasitic C=1.0f
xwoutw OUTW VSS cparasitic C=10f
itestw BLW VSS 0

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

* READ THROUGH THE SELF-TIMED READ END
* Two columns read a stored 0 and a stored 1 on port A, port B reading the same node,
* with the macro's restore phase, replica taps, read-end register and latch gate.

* CLOCK AND PHASES, RESTORE 0.25 TO 1.05 NS
vclk CLKSRC 0 pwl(0 0 0.2n 0 0.25n {vdd})
vclkd CLKDSRC 0 pwl(0 0 1n 0 1.05n {vdd})
xclkbuf CLKI CLKSRC VDD VSS sg13g2_buf_4
xclkdbuf CLKD CLKDSRC VDD VSS sg13g2_buf_2
xclkn CLKN CLKI VDD VSS sg13g2_inv_1
xread READ CLKI CLKD VDD VSS sg13g2_and2_2
xrestore RESTORE CLKN CLKD VDD VSS sg13g2_nor2_1
xbiasen BIASEN ON VDD VSS sg13g2_buf_2
xportre PORTRE ON VDD VSS sg13g2_buf_2

* IDLE LEVELS
* The operating point fails at ss_cold without them, in some mismatch samples even with the bias lines set.
.nodeset v(vbna)={vdd-0.1} v(vbpa)=0.12 v(xreadbias.vbl)={vdd/2}
.nodeset v(tap1)=0 v(tap)=0 v(end)=0
.nodeset v(clki)=0 v(clkd)=0 v(clkn)={vdd} v(read)=0 v(restore)=0 v(eqg)=0 v(eqa)=0
.nodeset v(doneb)={vdd} v(done)=0 v(ren)=0 v(sena)=0 v(gate_n)={vdd} v(gatea)=0 v(idlea)={vdd}
.nodeset v(wla)=0 v(wlb)=0 v(dwla)=0

* READ ENABLE AND READ END
xren REN READ PORTRE DONEB VDD VSS sg13g2_and3_2
xdone DONE DONEB END VDD CLKI VDD VSS sg13g2_dfrbp_1

* SENSE ENABLE, 16 AMPLIFIERS' DRIVER SCALED TO FOUR
xsenbuf SENA REN VDD VSS sg13g2_buf_4
xwsen SENA VSS cparasitic C=11f

* REPLICA TAPS
xtap1 tap1 SENA VDD VSS sg13g2_dlygate4sd3_1
xtap2 TAP tap1 VDD VSS sg13g2_dlygate4sd2_1
xend1 END TAP VDD VSS sg13g2_dlygate4sd3_1

* LATCH GATE
xgate gate_n REN TAP VDD VSS sg13g2_nand2_1
xgatebuf GATEA gate_n VDD VSS sg13g2_inv_4
xwgate GATEA VSS cparasitic C=11f

* RESTORE AND PARK
xeqgate EQG RESTORE BIASEN VDD VSS sg13g2_and2_2
xeqbuf EQA EQG VDD VSS sg13g2_buf_4
xidlea IDLEA REN EQA GATEA VDD VSS sg13g2_nor3_1

* WORDLINES AND DUMMY WORDLINE
xwlabuf WLA SENA VDD VSS sg13g2_buf_4
xwlbbuf WLB SENA VDD VSS sg13g2_buf_4
xdwlbuf DWLA SENA VDD VSS sg13g2_buf_4
xwwla WLA VSS cparasitic C=11f
xwwlb WLB VSS cparasitic C=11f
xwdwl DWLA VSS cparasitic C=11f

* BIAS
xreadbias BIASEN VBNA VBPA VDD VSS weiro_blbias
* the other amplifiers and write-driver holds on the bias lines
xrestn VBNA VSS cparasitic C=3.8p
xrestp VBPA VSS cparasitic C=3.8p

* AMPLIFIERS, DUMMIES AND DATA-OUT LATCHES
xsza ZEROA ZEROREFA ZEROOUTA SENA EQA IDLEA VBNA VBPA VDD VSS weiro_sense
xszb ZEROB ZEROREFB ZEROOUTB SENA EQA IDLEA VBNA VBPA VDD VSS weiro_sense
xsoa ONEA ONEREFA ONEOUTA SENA EQA IDLEA VBNA VBPA VDD VSS weiro_sense
xsob ONEB ONEREFB ONEOUTB SENA EQA IDLEA VBNA VBPA VDD VSS weiro_sense
xdza ZEROREFA DWLA VDD VSS weiro_dummy
xdzb ZEROREFB DWLA VDD VSS weiro_dummy
xdoa ONEREFA DWLA VDD VSS weiro_dummy
xdob ONEREFB DWLA VDD VSS weiro_dummy
xlza ZEROQA ZEROOUTA GATEA VDD VSS sg13g2_dlhq_1
xlzb ZEROQB ZEROOUTB GATEA VDD VSS sg13g2_dlhq_1
xloa ONEQA ONEOUTA GATEA VDD VSS sg13g2_dlhq_1
xlob ONEQB ONEOUTB GATEA VDD VSS sg13g2_dlhq_1
xwrefza ZEROREFA VSS cparasitic C=1.0f
xwrefzb ZEROREFB VSS cparasitic C=1.0f
xwrefoa ONEREFA VSS cparasitic C=1.0f
xwrefob ONEREFB VSS cparasitic C=1.0f
xwdz ZEROA ZEROAB EQ EQ RDA EQA VBNA VBPA VDD VSS weiro_wdrv
xwdo ONEA ONEAB EQ EQ RDA EQA VBNA VBPA VDD VSS weiro_wdrv
xrdabuf RDA REN VDD VSS sg13g2_buf_2
xwoutza ZEROOUTA VSS cparasitic C=10f
xwoutzb ZEROOUTB VSS cparasitic C=10f
xwoutoa ONEOUTA VSS cparasitic C=10f
xwoutob ONEOUTB VSS cparasitic C=10f

* COLUMNS, ROW 0 SELECTED
xz0 ZEROA ZEROAB ZEROB ZEROC WLA WLB VSS VDD VSS weiro_bitcell
xz1 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz2 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz3 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz4 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz5 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz6 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz7 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz8 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz9 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz10 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz11 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz12 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz13 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz14 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xz15 ZEROA ZEROAB ZEROB ZEROC VSS VSS VSS VDD VSS weiro_bitcell
xo0 ONEA ONEAB ONEB ONEC WLA WLB VSS VDD VSS weiro_bitcell
xo1 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo2 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo3 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo4 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo5 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo6 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo7 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo8 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo9 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo10 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo11 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo12 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo13 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo14 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xo15 ONEA ONEAB ONEB ONEC VSS VSS VSS VDD VSS weiro_bitcell
xwza ZEROA VSS cparasitic C=8.3f
xwzab ZEROAB VSS cparasitic C=8.3f
xwzb ZEROB VSS cparasitic C=8.3f
xwzc ZEROC VSS cparasitic C=8.3f
xwoa ONEA VSS cparasitic C=8.3f
xwoab ONEAB VSS cparasitic C=8.3f
xwob ONEB VSS cparasitic C=8.3f
xwoc ONEC VSS cparasitic C=8.3f
* selected cells hold 0 and 1, the other 15 of each column the opposite data
.ic v(xz0.Q)=0 v(xz0.QB)={vdd} v(xo0.Q)={vdd} v(xo0.QB)=0
.ic v(xz1.Q)={vdd} v(xz1.QB)=0 v(xo1.Q)=0 v(xo1.QB)={vdd}
.ic v(xz2.Q)={vdd} v(xz2.QB)=0 v(xo2.Q)=0 v(xo2.QB)={vdd}
.ic v(xz3.Q)={vdd} v(xz3.QB)=0 v(xo3.Q)=0 v(xo3.QB)={vdd}
.ic v(xz4.Q)={vdd} v(xz4.QB)=0 v(xo4.Q)=0 v(xo4.QB)={vdd}
.ic v(xz5.Q)={vdd} v(xz5.QB)=0 v(xo5.Q)=0 v(xo5.QB)={vdd}
.ic v(xz6.Q)={vdd} v(xz6.QB)=0 v(xo6.Q)=0 v(xo6.QB)={vdd}
.ic v(xz7.Q)={vdd} v(xz7.QB)=0 v(xo7.Q)=0 v(xo7.QB)={vdd}
.ic v(xz8.Q)={vdd} v(xz8.QB)=0 v(xo8.Q)=0 v(xo8.QB)={vdd}
.ic v(xz9.Q)={vdd} v(xz9.QB)=0 v(xo9.Q)=0 v(xo9.QB)={vdd}
.ic v(xz10.Q)={vdd} v(xz10.QB)=0 v(xo10.Q)=0 v(xo10.QB)={vdd}
.ic v(xz11.Q)={vdd} v(xz11.QB)=0 v(xo11.Q)=0 v(xo11.QB)={vdd}
.ic v(xz12.Q)={vdd} v(xz12.QB)=0 v(xo12.Q)=0 v(xo12.QB)={vdd}
.ic v(xz13.Q)={vdd} v(xz13.QB)=0 v(xo13.Q)=0 v(xo13.QB)={vdd}
.ic v(xz14.Q)={vdd} v(xz14.QB)=0 v(xo14.Q)=0 v(xo14.QB)={vdd}
.ic v(xz15.Q)={vdd} v(xz15.QB)=0 v(xo15.Q)=0 v(xo15.QB)={vdd}
* BLAB floats during a port-A read and port C is idle, so these lines start at VBL.
.ic v(ZEROAB)={0.48*vdd} v(ONEAB)={0.48*vdd} v(ZEROC)={0.48*vdd} v(ONEC)={0.48*vdd}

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

* Coarse sweeps find each crossing and fine ones resolve it, which costs far fewer points of the
* whole circuit than one fine sweep. A failed measure may leave 0, so zero counts as not found.
dc vdt 0 $vmax 10m
let vthc = -1
meas dc vthc when v(xlth.db)=v(dt) cross=1
if vthc <= 0
  echo "latch threshold not found"
  quit 1
end
let vlo = vthc - 0.02
let vhi = vthc + 0.02
dc vdt $&vlo $&vhi 0.5m
let vth = -1
meas dc vth when v(xlth.db)=v(dt) cross=1
if vth <= 0
  echo "latch threshold not found in the fine sweep"
  quit 1
end
set vth = $&vth
echo "latch_threshold_v = $vth"

dc itest 0 $stop 1u
let itripc = -1
meas dc itripc when v(out)=$vth cross=1
if itripc <= 0
  echo "trip current not found"
  quit 1
end
let ilo = itripc - 2u
let ihi = itripc + 2u
dc itest $&ilo $&ihi 0.05u
let itrip = -1
meas dc itrip when v(out)=$vth cross=1
if itrip <= 0
  echo "trip current not found in the fine sweep"
  quit 1
end
let pctb = (itrip - ($izero - $ione) / 2) / (($izero + $ione) / 2) * 100
let idummy = i(vdummy)[0]
let amp = (itrip - idummy) * 1e6
let idummy_ua = idummy * 1e6
let itrip_ua = itrip * 1e6
echo "dummy_ua = $&idummy_ua"
echo "amp_offset_ua = $&amp"
echo "trip_ua = $&itrip_ua"
set pctb = $&pctb

* PORT A, THE SAME SWEEP ON THE LINE WITH THE WRITE DRIVER
dc itestw 0 $stop 1u
let itripwc = -1
meas dc itripwc when v(outw)=$vth cross=1
if itripwc <= 0
  echo "trip current not found, port A"
  quit 1
end
let ilo = itripwc - 2u
let ihi = itripwc + 2u
dc itestw $&ilo $&ihi 0.05u
let itripw = -1
meas dc itripw when v(outw)=$vth cross=1
if itripw <= 0
  echo "trip current not found in the fine sweep, port A"
  quit 1
end
let pcta = (itripw - ($izero - $ione) / 2) / (($izero + $ione) / 2) * 100
* The row takes port A, the column that is drawn. Both amplifiers trip at the same current to
* 0.001 points without mismatch, so the worse of two samples would only add a second draw.
echo "offset_a_pct = $&pcta"
echo "offset_b_pct = $pctb"
echo "offset_pct = $&pcta"
* READ END MARGIN
* Latch setup from the kit Liberty, slow corner (1.08 V, 125 C), sg13g2_dlhq_1 setup_falling at a 1.263 ns D edge and a fast gate: 0.428 ns D rising, 0.328 ns D falling.
setplot tran1
let setuprise = 0.428e-9
let setupfall = 0.328e-9
let half = $vmax / 2
set half = $&half
let trenrise = -1
let trenfall = -1
let tsen = -1
let tgate = -1
meas tran trenrise when v(ren)=$half rise=1
meas tran trenfall when v(ren)=$half fall=1
meas tran tsen when v(sena)=$half rise=1
meas tran tgate when v(gatea)=$half fall=1
if (trenrise < 0) or (trenfall < 0) or (tsen < 0) or (tgate < 0)
  echo "read enable, sense enable or latch gate edge not found"
  quit 1
end
let readphase = trenfall - trenrise
set tsen = $&tsen
set tgate = $&tgate

* OUT AT THE LATCH CLOSE AND LATCHED DATA, PER PORT
let zeroout_pa = -10
let oneout_pa = -10
let zerolow_pa = -10
let onehigh_pa = -10
meas tran zeroout_pa find v(zeroouta) at=$tgate
meas tran oneout_pa find v(oneouta) at=$tgate
meas tran zerolow_pa min v(zeroouta) from=$tsen to=$tgate
meas tran onehigh_pa max v(oneouta) from=$tsen to=$tgate
if (zeroout_pa < -5) or (oneout_pa < -5) or (zerolow_pa < -5) or (onehigh_pa < -5)
  echo "OUT value not found, port A"
  quit 1
end
let zeroq_pa = v(zeroqa)[length(v(zeroqa)) - 1]
let oneq_pa = v(oneqa)[length(v(oneqa)) - 1]

let zeromargin_pa = -readphase
let onemargin_pa = -readphase
if (zeroout_pa > $vth) and (zeroq_pa > $half)
  let tzero_pa = tsen
  if zerolow_pa < $vth
    let tzero_pa = -1
    meas tran tzero_pa when v(zeroouta)=$vth rise=last from=$tsen to=$tgate
    if tzero_pa < 0
      echo "OUT crossing not found, stored 0, port A"
      quit 1
    end
  end
  let zeromargin_pa = tgate - tzero_pa - setuprise
end
if (oneout_pa < $vth) and (oneq_pa < $half)
  let tone_pa = tsen
  if onehigh_pa > $vth
    let tone_pa = -1
    meas tran tone_pa when v(oneouta)=$vth fall=last from=$tsen to=$tgate
    if tone_pa < 0
      echo "OUT crossing not found, stored 1, port A"
      quit 1
    end
  end
  let onemargin_pa = tgate - tone_pa - setupfall
end
let margin_pa = zeromargin_pa
if onemargin_pa < margin_pa
  let margin_pa = onemargin_pa
end
let zeroout_pb = -10
let oneout_pb = -10
let zerolow_pb = -10
let onehigh_pb = -10
meas tran zeroout_pb find v(zerooutb) at=$tgate
meas tran oneout_pb find v(oneoutb) at=$tgate
meas tran zerolow_pb min v(zerooutb) from=$tsen to=$tgate
meas tran onehigh_pb max v(oneoutb) from=$tsen to=$tgate
if (zeroout_pb < -5) or (oneout_pb < -5) or (zerolow_pb < -5) or (onehigh_pb < -5)
  echo "OUT value not found, port B"
  quit 1
end
let zeroq_pb = v(zeroqb)[length(v(zeroqb)) - 1]
let oneq_pb = v(oneqb)[length(v(oneqb)) - 1]

let zeromargin_pb = -readphase
let onemargin_pb = -readphase
if (zeroout_pb > $vth) and (zeroq_pb > $half)
  let tzero_pb = tsen
  if zerolow_pb < $vth
    let tzero_pb = -1
    meas tran tzero_pb when v(zerooutb)=$vth rise=last from=$tsen to=$tgate
    if tzero_pb < 0
      echo "OUT crossing not found, stored 0, port B"
      quit 1
    end
  end
  let zeromargin_pb = tgate - tzero_pb - setuprise
end
if (oneout_pb < $vth) and (oneq_pb < $half)
  let tone_pb = tsen
  if onehigh_pb > $vth
    let tone_pb = -1
    meas tran tone_pb when v(oneoutb)=$vth fall=last from=$tsen to=$tgate
    if tone_pb < 0
      echo "OUT crossing not found, stored 1, port B"
      quit 1
    end
  end
  let onemargin_pb = tgate - tone_pb - setupfall
end
let margin_pb = zeromargin_pb
if onemargin_pb < margin_pb
  let margin_pb = onemargin_pb
end
let margin = margin_pa
if margin_pb < margin
  let margin = margin_pb
end
let readphase_ns = readphase * 1e9
let zeromargin_ns = zeromargin_pa * 1e9
let onemargin_ns = onemargin_pa * 1e9
let margina_ns = margin_pa * 1e9
let marginb_ns = margin_pb * 1e9
let margin_ns = margin * 1e9
echo "read_phase_ns = $&readphase_ns"
echo "read_end_margin0_ns = $&zeromargin_ns"
echo "read_end_margin1_ns = $&onemargin_ns"
echo "read_end_margin_a_ns = $&margina_ns"
echo "read_end_margin_b_ns = $&marginb_ns"
echo "read_end_margin_ns = $&margin_ns"
.endc
.end
