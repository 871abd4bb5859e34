Weiro standby current, clock stopped high, control logic as kit transistors
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/build/synth/weiro_ctrl.spice
.include $ROOT/spice/weiro_decoder.spice
.include $ROOT/spice/weiro_column.spice
.include $ROOT/spice/weiro_array.spice
.include $ROOT/spice/weiro_reservoir.spice
.include $ROOT/spice/weiro_clkd.spice
.include $ROOT/spice/weiro_macro.spice
.include $ROOT/spice/weiro_ctrl_io.spice
.include $ROOT/spice/weiro_ctrl_kit.spice
.include $ROOT/build/stim/standby.spice

* BIAS START
* VBN and VBP start near their settled levels (senseop, tt and ss_cold), which shortens the operating point.
.nodeset v(xmacro.vbn)={vdd-0.15} v(xmacro.vbp)=0.14 v(xmacro.xbias.vbl)={vdd/2}

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* CONTROL AND MACRO
xctrl CLK RST_N STANDBY A_ADDR3 A_ADDR2 A_ADDR1 A_ADDR0 A_RE A_WE
+ A_DIN15 A_DIN14 A_DIN13 A_DIN12 A_DIN11 A_DIN10 A_DIN9 A_DIN8 A_DIN7 A_DIN6 A_DIN5 A_DIN4 A_DIN3 A_DIN2 A_DIN1 A_DIN0
+ B_ADDR3 B_ADDR2 B_ADDR1 B_ADDR0 B_RE C_ADDR3 C_ADDR2 C_ADDR1 C_ADDR0 C_RE
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE
+ QA_DIN15 QA_DIN14 QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6 QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0
+ QB_ADDR3 QB_ADDR2 QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ BIAS_OFF READY VDD VSS weiro_ctrl_kit
xmacro CLK BIAS_OFF
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE
+ QA_DIN15 QA_DIN14 QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6 QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0
+ QB_ADDR3 QB_ADDR2 QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ A_DOUT15 A_DOUT14 A_DOUT13 A_DOUT12 A_DOUT11 A_DOUT10 A_DOUT9 A_DOUT8 A_DOUT7 A_DOUT6 A_DOUT5 A_DOUT4 A_DOUT3 A_DOUT2 A_DOUT1 A_DOUT0
+ B_DOUT15 B_DOUT14 B_DOUT13 B_DOUT12 B_DOUT11 B_DOUT10 B_DOUT9 B_DOUT8 B_DOUT7 B_DOUT6 B_DOUT5 B_DOUT4 B_DOUT3 B_DOUT2 B_DOUT1 B_DOUT0
+ C_DOUT15 C_DOUT14 C_DOUT13 C_DOUT12 C_DOUT11 C_DOUT10 C_DOUT9 C_DOUT8 C_DOUT7 C_DOUT6 C_DOUT5 C_DOUT4 C_DOUT3 C_DOUT2 C_DOUT1 C_DOUT0
+ VDD VSS weiro_macro

* DATA-OUT LOADS
xloada0 A_DOUT0 VSS cparasitic C=20f
xloada1 A_DOUT1 VSS cparasitic C=20f
xloada2 A_DOUT2 VSS cparasitic C=20f
xloada3 A_DOUT3 VSS cparasitic C=20f
xloada4 A_DOUT4 VSS cparasitic C=20f
xloada5 A_DOUT5 VSS cparasitic C=20f
xloada6 A_DOUT6 VSS cparasitic C=20f
xloada7 A_DOUT7 VSS cparasitic C=20f
xloada8 A_DOUT8 VSS cparasitic C=20f
xloada9 A_DOUT9 VSS cparasitic C=20f
xloada10 A_DOUT10 VSS cparasitic C=20f
xloada11 A_DOUT11 VSS cparasitic C=20f
xloada12 A_DOUT12 VSS cparasitic C=20f
xloada13 A_DOUT13 VSS cparasitic C=20f
xloada14 A_DOUT14 VSS cparasitic C=20f
xloada15 A_DOUT15 VSS cparasitic C=20f
xloadb0 B_DOUT0 VSS cparasitic C=20f
xloadb1 B_DOUT1 VSS cparasitic C=20f
xloadb2 B_DOUT2 VSS cparasitic C=20f
xloadb3 B_DOUT3 VSS cparasitic C=20f
xloadb4 B_DOUT4 VSS cparasitic C=20f
xloadb5 B_DOUT5 VSS cparasitic C=20f
xloadb6 B_DOUT6 VSS cparasitic C=20f
xloadb7 B_DOUT7 VSS cparasitic C=20f
xloadb8 B_DOUT8 VSS cparasitic C=20f
xloadb9 B_DOUT9 VSS cparasitic C=20f
xloadb10 B_DOUT10 VSS cparasitic C=20f
xloadb11 B_DOUT11 VSS cparasitic C=20f
xloadb12 B_DOUT12 VSS cparasitic C=20f
xloadb13 B_DOUT13 VSS cparasitic C=20f
xloadb14 B_DOUT14 VSS cparasitic C=20f
xloadb15 B_DOUT15 VSS cparasitic C=20f
xloadc0 C_DOUT0 VSS cparasitic C=20f
xloadc1 C_DOUT1 VSS cparasitic C=20f
xloadc2 C_DOUT2 VSS cparasitic C=20f
xloadc3 C_DOUT3 VSS cparasitic C=20f
xloadc4 C_DOUT4 VSS cparasitic C=20f
xloadc5 C_DOUT5 VSS cparasitic C=20f
xloadc6 C_DOUT6 VSS cparasitic C=20f
xloadc7 C_DOUT7 VSS cparasitic C=20f
xloadc8 C_DOUT8 VSS cparasitic C=20f
xloadc9 C_DOUT9 VSS cparasitic C=20f
xloadc10 C_DOUT10 VSS cparasitic C=20f
xloadc11 C_DOUT11 VSS cparasitic C=20f
xloadc12 C_DOUT12 VSS cparasitic C=20f
xloadc13 C_DOUT13 VSS cparasitic C=20f
xloadc14 C_DOUT14 VSS cparasitic C=20f
xloadc15 C_DOUT15 VSS cparasitic C=20f

.save i(vdd) v(CLK) v(READY)
* settings of the hazards bench; this deck has no XSPICE bridge, so trtol is set directly
.options reltol=1e-3 klu trtol=2
.control
tran 50p 200n 0 2n
meas tran ivdd avg i(vdd) from=170n to=200n
let istby_ua = -ivdd * 1e6
echo "istby_ua = $&istby_ua"
.endc
.end
