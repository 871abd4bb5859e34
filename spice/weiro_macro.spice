.subckt weiro_macro CLK BIAS_OFF
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE
+ QA_DIN15 QA_DIN14 QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6 QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0
+ QB_ADDR3 QB_ADDR2 QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ A_DOUT15 A_DOUT14 A_DOUT13 A_DOUT12 A_DOUT11 A_DOUT10 A_DOUT9 A_DOUT8 A_DOUT7 A_DOUT6 A_DOUT5 A_DOUT4 A_DOUT3 A_DOUT2 A_DOUT1 A_DOUT0
+ B_DOUT15 B_DOUT14 B_DOUT13 B_DOUT12 B_DOUT11 B_DOUT10 B_DOUT9 B_DOUT8 B_DOUT7 B_DOUT6 B_DOUT5 B_DOUT4 B_DOUT3 B_DOUT2 B_DOUT1 B_DOUT0
+ C_DOUT15 C_DOUT14 C_DOUT13 C_DOUT12 C_DOUT11 C_DOUT10 C_DOUT9 C_DOUT8 C_DOUT7 C_DOUT6 C_DOUT5 C_DOUT4 C_DOUT3 C_DOUT2 C_DOUT1 C_DOUT0
+ VDD VSS

* CLOCK AND CLKD REPLICA
* The replica stands for the clock tree, register, output buffer and first
* predecoder gate, with 25% to spare, so CLKD rises after the new row address.
xclkbuf CLKI CLK VDD VSS sg13g2_buf_4
xclkn CLKN CLKI VDD VSS sg13g2_inv_1
* 1.41 ns at ss_cold, 1.20 ns at sf_cold and 0.87 ns at ff_hot from the CLK pin (clkd bench, schematic)
xclkd CLKI CLKD VDD VSS weiro_clkd

* PHASES
xread READ CLKI CLKD VDD VSS sg13g2_and2_2
xwrite WRITE CLKI CLKD VDD VSS sg13g2_nor2_2
xrestore RESTORE CLKN CLKD VDD VSS sg13g2_nor2_1

* PORT READ ENABLES
* A port's read phase ends when its replica's end tap sets DONE, which holds until CLK falls,
* so the amplifiers draw their read current only as long as a slow column needs.
xrena RENA READ QA_RE DONEBA VDD VSS sg13g2_and3_2
xrenb RENB READ QB_RE DONEBB VDD VSS sg13g2_and3_2
xrenc RENC READ QC_RE DONEBC VDD VSS sg13g2_and3_2
xdonea DONEA DONEBA ENDA VDD CLKI VDD VSS sg13g2_dfrbp_1
xdoneb DONEB DONEBB ENDB VDD CLKI VDD VSS sg13g2_dfrbp_1
xdonec DONEC DONEBC ENDC VDD CLKI VDD VSS sg13g2_dfrbp_1

* PORT-A WRITE PULSE AND BITLINE RESTORE IN THE WRITE TAIL
* The write ends after WDLY (1.3 ns at tt and 1.5 ns at ss_cold, over twice the flip), and the
* write drivers' restore pairs bring both port-A bitlines back to VBL in the rest of the phase.
xwdly1 wdly1 WRITE VDD VSS sg13g2_dlygate4sd3_1
xwdly2 wdly2 wdly1 VDD VSS sg13g2_dlygate4sd3_1
xwdly3 wdly3 wdly2 VDD VSS sg13g2_dlygate4sd3_1
xwdly4 WDLY wdly3 VDD VSS sg13g2_dlygate4sd3_1
xwpulse WPULSE WDLY WRITE VDD VSS sg13g2_nor2b_1
xwena WENA WPULSE QA_WE VDD VSS sg13g2_and2_2
xwtail WTAIL WRITE WDLY QA_WE VDD VSS sg13g2_and3_1

* DECODER ENABLES
* Port A's replica row takes the same OR2 as its real rows, so the dummy does not lead the row.
xena ENA RENA WENA VDD VSS sg13g2_or2_2
xdrena DRENA RENA VSS VDD VSS sg13g2_or2_2

* REPLICA TAPS
* The latch opens once OUT has left the threshold band, and the read ends after a column at
* the 3-sigma offset limit has settled in its latch.
xtla1 tla1 SENA VDD VSS sg13g2_dlygate4sd3_1
xtla2 TAPA tla1 VDD VSS sg13g2_dlygate4sd2_1
xtea1 ENDA TAPA VDD VSS sg13g2_dlygate4sd3_1
xtlb1 tlb1 SENB VDD VSS sg13g2_dlygate4sd3_1
xtlb2 TAPB tlb1 VDD VSS sg13g2_dlygate4sd2_1
xteb1 ENDB TAPB VDD VSS sg13g2_dlygate4sd3_1
xtlc1 tlc1 SENC VDD VSS sg13g2_dlygate4sd3_1
xtlc2 TAPC tlc1 VDD VSS sg13g2_dlygate4sd2_1
xtec1 ENDC TAPC VDD VSS sg13g2_dlygate4sd3_1

* LATCH GATES, 16 LATCHES EACH
xgatea gatea_n RENA TAPA VDD VSS sg13g2_nand2_1
xgateb gateb_n RENB TAPB VDD VSS sg13g2_nand2_1
xgatec gatec_n RENC TAPC VDD VSS sg13g2_nand2_1
xgabuf GATEA gatea_n VDD VSS sg13g2_inv_4
xgbbuf GATEB gateb_n VDD VSS sg13g2_inv_4
xgcbuf GATEC gatec_n VDD VSS sg13g2_inv_4

* RESTORE AND WRITE DRIVES
* A port's amplifiers precondition only when the port reads, so a port that does not read stays
* parked. Its enable comes from the previous cycle until the new one arrives, so a port reading
* in consecutive cycles restores from the clock edge, and one that starts to read restores from
* its registered enable on. The write drivers' restore pairs get their own line, held on through
* the write tail.
xeqg EQG RESTORE BIAS_EN VDD VSS sg13g2_and2_2
xeqa eqa_i EQG QA_RE VDD VSS sg13g2_and2_2
xeqb eqb_i EQG QB_RE VDD VSS sg13g2_and2_2
xeqc eqc_i EQG QC_RE VDD VSS sg13g2_and2_2
xeqabuf EQA eqa_i VDD VSS sg13g2_buf_4
xeqbbuf EQB eqb_i VDD VSS sg13g2_buf_4
xeqcbuf EQC eqc_i VDD VSS sg13g2_buf_4
* WTAIL falls two gates after CLKI and EQG rises three gates after it, so the write tail is
* held one buffer longer to keep the restore followers on across the rising edge.
xwtaild wtail_d WTAIL VDD VSS sg13g2_buf_1
xrsta rsta_i EQG WTAIL wtail_d VDD VSS sg13g2_or3_2
xrstabuf RSTA rsta_i VDD VSS sg13g2_buf_8
xwenbuf WEN WENA VDD VSS sg13g2_buf_8
xrdabuf RDA RENA VDD VSS sg13g2_buf_2

* BITLINE BIAS
xbiasen BIAS_EN BIAS_OFF VDD VSS sg13g2_inv_1
xbias BIAS_EN VBN VBP VDD VSS weiro_blbias

* AMPLIFIER PARK, HIGH WHILE A PORT IS NEITHER RESTORING NOR READING
* The read enable stands for SEN, so that IDLE stays low from the restore phase into the read,
* and the latch gate is an input, so OUT is parked only after its latch has closed.
xidlea IDLEA RENA EQA GATEA VDD VSS sg13g2_nor3_2
xidleb IDLEB RENB EQB GATEB VDD VSS sg13g2_nor3_2
xidlec IDLEC RENC EQC GATEC VDD VSS sg13g2_nor3_2

* BIAS RESERVOIR
xreservoir VBN VBP VDD VSS weiro_reservoir

* ROW DECODERS
xdeca QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 ENA DRENA WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 DWLA SENA VDD VSS weiro_decoder
xdecb QB_ADDR3 QB_ADDR2 QB_ADDR1 QB_ADDR0 RENB RENB WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 DWLB SENB VDD VSS weiro_decoder
xdecc QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 RENC RENC WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15 DWLC SENC VDD VSS weiro_decoder

* ARRAY
xarray VDD VSS
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA DWLB DWLC SENA SENB SENC EQA EQB EQC RSTA IDLEA IDLEB IDLEC WEN RDA
+ QA_DIN0 QA_DIN1 QA_DIN2 QA_DIN3 QA_DIN4 QA_DIN5 QA_DIN6 QA_DIN7 QA_DIN8 QA_DIN9 QA_DIN10 QA_DIN11 QA_DIN12 QA_DIN13 QA_DIN14 QA_DIN15
+ OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12 OUTA13 OUTA14 OUTA15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14 OUTB15
+ OUTC0 OUTC1 OUTC2 OUTC3 OUTC4 OUTC5 OUTC6 OUTC7 OUTC8 OUTC9 OUTC10 OUTC11 OUTC12 OUTC13 OUTC14 OUTC15
+ VBN VBP weiro_array

* DATA-OUT LATCHES
* OUT is high when the read node stores 0. Ports A and B read Q and port C reads QB,
* so A and B invert after the latch and C buffers.
xlata0 LATA0 OUTA0 GATEA VDD VSS sg13g2_dlhq_1
xoa0 A_DOUT0 LATA0 VDD VSS sg13g2_inv_1
xlata1 LATA1 OUTA1 GATEA VDD VSS sg13g2_dlhq_1
xoa1 A_DOUT1 LATA1 VDD VSS sg13g2_inv_1
xlata2 LATA2 OUTA2 GATEA VDD VSS sg13g2_dlhq_1
xoa2 A_DOUT2 LATA2 VDD VSS sg13g2_inv_1
xlata3 LATA3 OUTA3 GATEA VDD VSS sg13g2_dlhq_1
xoa3 A_DOUT3 LATA3 VDD VSS sg13g2_inv_1
xlata4 LATA4 OUTA4 GATEA VDD VSS sg13g2_dlhq_1
xoa4 A_DOUT4 LATA4 VDD VSS sg13g2_inv_1
xlata5 LATA5 OUTA5 GATEA VDD VSS sg13g2_dlhq_1
xoa5 A_DOUT5 LATA5 VDD VSS sg13g2_inv_1
xlata6 LATA6 OUTA6 GATEA VDD VSS sg13g2_dlhq_1
xoa6 A_DOUT6 LATA6 VDD VSS sg13g2_inv_1
xlata7 LATA7 OUTA7 GATEA VDD VSS sg13g2_dlhq_1
xoa7 A_DOUT7 LATA7 VDD VSS sg13g2_inv_1
xlata8 LATA8 OUTA8 GATEA VDD VSS sg13g2_dlhq_1
xoa8 A_DOUT8 LATA8 VDD VSS sg13g2_inv_1
xlata9 LATA9 OUTA9 GATEA VDD VSS sg13g2_dlhq_1
xoa9 A_DOUT9 LATA9 VDD VSS sg13g2_inv_1
xlata10 LATA10 OUTA10 GATEA VDD VSS sg13g2_dlhq_1
xoa10 A_DOUT10 LATA10 VDD VSS sg13g2_inv_1
xlata11 LATA11 OUTA11 GATEA VDD VSS sg13g2_dlhq_1
xoa11 A_DOUT11 LATA11 VDD VSS sg13g2_inv_1
xlata12 LATA12 OUTA12 GATEA VDD VSS sg13g2_dlhq_1
xoa12 A_DOUT12 LATA12 VDD VSS sg13g2_inv_1
xlata13 LATA13 OUTA13 GATEA VDD VSS sg13g2_dlhq_1
xoa13 A_DOUT13 LATA13 VDD VSS sg13g2_inv_1
xlata14 LATA14 OUTA14 GATEA VDD VSS sg13g2_dlhq_1
xoa14 A_DOUT14 LATA14 VDD VSS sg13g2_inv_1
xlata15 LATA15 OUTA15 GATEA VDD VSS sg13g2_dlhq_1
xoa15 A_DOUT15 LATA15 VDD VSS sg13g2_inv_1
xlatb0 LATB0 OUTB0 GATEB VDD VSS sg13g2_dlhq_1
xob0 B_DOUT0 LATB0 VDD VSS sg13g2_inv_1
xlatb1 LATB1 OUTB1 GATEB VDD VSS sg13g2_dlhq_1
xob1 B_DOUT1 LATB1 VDD VSS sg13g2_inv_1
xlatb2 LATB2 OUTB2 GATEB VDD VSS sg13g2_dlhq_1
xob2 B_DOUT2 LATB2 VDD VSS sg13g2_inv_1
xlatb3 LATB3 OUTB3 GATEB VDD VSS sg13g2_dlhq_1
xob3 B_DOUT3 LATB3 VDD VSS sg13g2_inv_1
xlatb4 LATB4 OUTB4 GATEB VDD VSS sg13g2_dlhq_1
xob4 B_DOUT4 LATB4 VDD VSS sg13g2_inv_1
xlatb5 LATB5 OUTB5 GATEB VDD VSS sg13g2_dlhq_1
xob5 B_DOUT5 LATB5 VDD VSS sg13g2_inv_1
xlatb6 LATB6 OUTB6 GATEB VDD VSS sg13g2_dlhq_1
xob6 B_DOUT6 LATB6 VDD VSS sg13g2_inv_1
xlatb7 LATB7 OUTB7 GATEB VDD VSS sg13g2_dlhq_1
xob7 B_DOUT7 LATB7 VDD VSS sg13g2_inv_1
xlatb8 LATB8 OUTB8 GATEB VDD VSS sg13g2_dlhq_1
xob8 B_DOUT8 LATB8 VDD VSS sg13g2_inv_1
xlatb9 LATB9 OUTB9 GATEB VDD VSS sg13g2_dlhq_1
xob9 B_DOUT9 LATB9 VDD VSS sg13g2_inv_1
xlatb10 LATB10 OUTB10 GATEB VDD VSS sg13g2_dlhq_1
xob10 B_DOUT10 LATB10 VDD VSS sg13g2_inv_1
xlatb11 LATB11 OUTB11 GATEB VDD VSS sg13g2_dlhq_1
xob11 B_DOUT11 LATB11 VDD VSS sg13g2_inv_1
xlatb12 LATB12 OUTB12 GATEB VDD VSS sg13g2_dlhq_1
xob12 B_DOUT12 LATB12 VDD VSS sg13g2_inv_1
xlatb13 LATB13 OUTB13 GATEB VDD VSS sg13g2_dlhq_1
xob13 B_DOUT13 LATB13 VDD VSS sg13g2_inv_1
xlatb14 LATB14 OUTB14 GATEB VDD VSS sg13g2_dlhq_1
xob14 B_DOUT14 LATB14 VDD VSS sg13g2_inv_1
xlatb15 LATB15 OUTB15 GATEB VDD VSS sg13g2_dlhq_1
xob15 B_DOUT15 LATB15 VDD VSS sg13g2_inv_1
xlatc0 LATC0 OUTC0 GATEC VDD VSS sg13g2_dlhq_1
xoc0 C_DOUT0 LATC0 VDD VSS sg13g2_buf_1
xlatc1 LATC1 OUTC1 GATEC VDD VSS sg13g2_dlhq_1
xoc1 C_DOUT1 LATC1 VDD VSS sg13g2_buf_1
xlatc2 LATC2 OUTC2 GATEC VDD VSS sg13g2_dlhq_1
xoc2 C_DOUT2 LATC2 VDD VSS sg13g2_buf_1
xlatc3 LATC3 OUTC3 GATEC VDD VSS sg13g2_dlhq_1
xoc3 C_DOUT3 LATC3 VDD VSS sg13g2_buf_1
xlatc4 LATC4 OUTC4 GATEC VDD VSS sg13g2_dlhq_1
xoc4 C_DOUT4 LATC4 VDD VSS sg13g2_buf_1
xlatc5 LATC5 OUTC5 GATEC VDD VSS sg13g2_dlhq_1
xoc5 C_DOUT5 LATC5 VDD VSS sg13g2_buf_1
xlatc6 LATC6 OUTC6 GATEC VDD VSS sg13g2_dlhq_1
xoc6 C_DOUT6 LATC6 VDD VSS sg13g2_buf_1
xlatc7 LATC7 OUTC7 GATEC VDD VSS sg13g2_dlhq_1
xoc7 C_DOUT7 LATC7 VDD VSS sg13g2_buf_1
xlatc8 LATC8 OUTC8 GATEC VDD VSS sg13g2_dlhq_1
xoc8 C_DOUT8 LATC8 VDD VSS sg13g2_buf_1
xlatc9 LATC9 OUTC9 GATEC VDD VSS sg13g2_dlhq_1
xoc9 C_DOUT9 LATC9 VDD VSS sg13g2_buf_1
xlatc10 LATC10 OUTC10 GATEC VDD VSS sg13g2_dlhq_1
xoc10 C_DOUT10 LATC10 VDD VSS sg13g2_buf_1
xlatc11 LATC11 OUTC11 GATEC VDD VSS sg13g2_dlhq_1
xoc11 C_DOUT11 LATC11 VDD VSS sg13g2_buf_1
xlatc12 LATC12 OUTC12 GATEC VDD VSS sg13g2_dlhq_1
xoc12 C_DOUT12 LATC12 VDD VSS sg13g2_buf_1
xlatc13 LATC13 OUTC13 GATEC VDD VSS sg13g2_dlhq_1
xoc13 C_DOUT13 LATC13 VDD VSS sg13g2_buf_1
xlatc14 LATC14 OUTC14 GATEC VDD VSS sg13g2_dlhq_1
xoc14 C_DOUT14 LATC14 VDD VSS sg13g2_buf_1
xlatc15 LATC15 OUTC15 GATEC VDD VSS sg13g2_dlhq_1
xoc15 C_DOUT15 LATC15 VDD VSS sg13g2_buf_1

* WIRE LOADS
* phase and latch-gate lines along the 16 columns (56 um)
xwgatea GATEA VSS cparasitic C=11f
xwgateb GATEB VSS cparasitic C=11f
xwgatec GATEC VSS cparasitic C=11f
.ends
