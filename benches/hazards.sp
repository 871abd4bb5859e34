Weiro hazards: read-modify-write, three ports on one cell, an unchanged word read three times on every port
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_decoder.spice
.include $ROOT/spice/weiro_column.spice
.include $ROOT/spice/weiro_array.spice
.include $ROOT/spice/weiro_reservoir.spice
.include $ROOT/spice/weiro_clkd.spice
.include $ROOT/spice/weiro_macro.spice
.include $ROOT/spice/weiro_ctrl_io.spice
.include $ROOT/spice/weiro_ctrl_cosim.spice
.include $ROOT/build/stim/hazards.spice

* CONTROL LOGIC BRIDGES
.model weiro_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model weiro_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model weiro_ctrl_dac_bias dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
.model weiro_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/weiro_ctrl.vvp"] delay={tlogic}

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
+ BIAS_OFF READY VDD VSS weiro_ctrl_cosim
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

* SAVED NODES
.save v(CLK) v(READY) v(xmacro.read) v(A_DOUT0) v(A_DOUT1) v(A_DOUT2) v(A_DOUT3) v(A_DOUT4)
.save v(A_DOUT5) v(A_DOUT6) v(A_DOUT7) v(A_DOUT8) v(A_DOUT9) v(A_DOUT10) v(A_DOUT11) v(A_DOUT12)
.save v(A_DOUT13) v(A_DOUT14) v(A_DOUT15) v(B_DOUT0) v(B_DOUT1) v(B_DOUT2) v(B_DOUT3) v(B_DOUT4)
.save v(B_DOUT5) v(B_DOUT6) v(B_DOUT7) v(B_DOUT8) v(B_DOUT9) v(B_DOUT10) v(B_DOUT11) v(B_DOUT12)
.save v(B_DOUT13) v(B_DOUT14) v(B_DOUT15) v(C_DOUT0) v(C_DOUT1) v(C_DOUT2) v(C_DOUT3) v(C_DOUT4)
.save v(C_DOUT5) v(C_DOUT6) v(C_DOUT7) v(C_DOUT8) v(C_DOUT9) v(C_DOUT10) v(C_DOUT11) v(C_DOUT12)
.save v(C_DOUT13) v(C_DOUT14) v(C_DOUT15)

.save v(xmacro.dwla) v(xmacro.dwlb) v(xmacro.dwlc) v(xmacro.sena) v(xmacro.senb) v(xmacro.senc) v(xmacro.xbias.vbl) v(xmacro.xarray.blab0)
.save v(xmacro.xarray.blab1) v(xmacro.xarray.blab2) v(xmacro.xarray.blab3) v(xmacro.xarray.blab4) v(xmacro.xarray.blab5) v(xmacro.xarray.blab6) v(xmacro.xarray.blab7) v(xmacro.xarray.blab8)
.save v(xmacro.xarray.blab9) v(xmacro.xarray.blab10) v(xmacro.xarray.blab11) v(xmacro.xarray.blab12) v(xmacro.xarray.blab13) v(xmacro.xarray.blab14) v(xmacro.xarray.blab15) v(xmacro.wla0)
.save v(xmacro.wla1) v(xmacro.wla2) v(xmacro.wla3) v(xmacro.wla4) v(xmacro.wla5) v(xmacro.wla6) v(xmacro.wla7) v(xmacro.wla8)
.save v(xmacro.wla9) v(xmacro.wla10) v(xmacro.wla11) v(xmacro.wla12) v(xmacro.wla13) v(xmacro.wla14) v(xmacro.wla15) v(xmacro.wlb0)
.save v(xmacro.wlb1) v(xmacro.wlb2) v(xmacro.wlb3) v(xmacro.wlb4) v(xmacro.wlb5) v(xmacro.wlb6) v(xmacro.wlb7) v(xmacro.wlb8)
.save v(xmacro.wlb9) v(xmacro.wlb10) v(xmacro.wlb11) v(xmacro.wlb12) v(xmacro.wlb13) v(xmacro.wlb14) v(xmacro.wlb15) v(xmacro.wlc0)
.save v(xmacro.wlc1) v(xmacro.wlc2) v(xmacro.wlc3) v(xmacro.wlc4) v(xmacro.wlc5) v(xmacro.wlc6) v(xmacro.wlc7) v(xmacro.wlc8)
.save v(xmacro.wlc9) v(xmacro.wlc10) v(xmacro.wlc11) v(xmacro.wlc12) v(xmacro.wlc13) v(xmacro.wlc14) v(xmacro.wlc15) v(xmacro.xarray.bla0)
.save v(xmacro.xarray.bla1) v(xmacro.xarray.bla2) v(xmacro.xarray.bla3) v(xmacro.xarray.bla4) v(xmacro.xarray.bla5) v(xmacro.xarray.bla6) v(xmacro.xarray.bla7) v(xmacro.xarray.bla8)
.save v(xmacro.xarray.bla9) v(xmacro.xarray.bla10) v(xmacro.xarray.bla11) v(xmacro.xarray.bla12) v(xmacro.xarray.bla13) v(xmacro.xarray.bla14) v(xmacro.xarray.bla15) v(xmacro.xarray.rblb0)
.save v(xmacro.xarray.rblb1) v(xmacro.xarray.rblb2) v(xmacro.xarray.rblb3) v(xmacro.xarray.rblb4) v(xmacro.xarray.rblb5) v(xmacro.xarray.rblb6) v(xmacro.xarray.rblb7) v(xmacro.xarray.rblb8)
.save v(xmacro.xarray.rblb9) v(xmacro.xarray.rblb10) v(xmacro.xarray.rblb11) v(xmacro.xarray.rblb12) v(xmacro.xarray.rblb13) v(xmacro.xarray.rblb14) v(xmacro.xarray.rblb15) v(xmacro.xarray.rblc0)
.save v(xmacro.xarray.rblc1) v(xmacro.xarray.rblc2) v(xmacro.xarray.rblc3) v(xmacro.xarray.rblc4) v(xmacro.xarray.rblc5) v(xmacro.xarray.rblc6) v(xmacro.xarray.rblc7) v(xmacro.xarray.rblc8)
.save v(xmacro.xarray.rblc9) v(xmacro.xarray.rblc10) v(xmacro.xarray.rblc11) v(xmacro.xarray.rblc12) v(xmacro.xarray.rblc13) v(xmacro.xarray.rblc14) v(xmacro.xarray.rblc15)

* Step limit, trtol and trapezoidal integration from the convergence study at ss_cold (macro notes).
.options reltol=1e-3 klu
.control
* XSPICE bridges would otherwise cut trtol to 1 for the whole circuit
set xtrtol=2
tran 50p 80n 0 2n
write hazards.raw
.endc
.end
