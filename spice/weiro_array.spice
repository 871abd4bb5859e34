* Supplies come first. ngspice 45 turns a node named like a deck parameter (vdd)
* into an unconnected node when it stands beyond about the 99th node of an
* instance line, which left the whole array unpowered.
.subckt weiro_array VDD VSS
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA DWLB DWLC SENA SENB SENC EQA EQB EQC RSTA IDLEA IDLEB IDLEC WEN RDA
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ OUTA0 OUTA1 OUTA2 OUTA3 OUTA4 OUTA5 OUTA6 OUTA7 OUTA8 OUTA9 OUTA10 OUTA11 OUTA12 OUTA13 OUTA14 OUTA15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14 OUTB15
+ OUTC0 OUTC1 OUTC2 OUTC3 OUTC4 OUTC5 OUTC6 OUTC7 OUTC8 OUTC9 OUTC10 OUTC11 OUTC12 OUTC13 OUTC14 OUTC15
+ VBN VBP

* COLUMNS
xcol0 BLA0 BLAB0 RBLB0 RBLC0
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA0 VBN VBP VDD VSS weiro_column
xcol1 BLA1 BLAB1 RBLB1 RBLC1
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA1 VBN VBP VDD VSS weiro_column
xcol2 BLA2 BLAB2 RBLB2 RBLC2
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA2 VBN VBP VDD VSS weiro_column
xcol3 BLA3 BLAB3 RBLB3 RBLC3
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA3 VBN VBP VDD VSS weiro_column
xcol4 BLA4 BLAB4 RBLB4 RBLC4
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA4 VBN VBP VDD VSS weiro_column
xcol5 BLA5 BLAB5 RBLB5 RBLC5
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA5 VBN VBP VDD VSS weiro_column
xcol6 BLA6 BLAB6 RBLB6 RBLC6
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA6 VBN VBP VDD VSS weiro_column
xcol7 BLA7 BLAB7 RBLB7 RBLC7
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA7 VBN VBP VDD VSS weiro_column
xcol8 BLA8 BLAB8 RBLB8 RBLC8
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA8 VBN VBP VDD VSS weiro_column
xcol9 BLA9 BLAB9 RBLB9 RBLC9
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA9 VBN VBP VDD VSS weiro_column
xcol10 BLA10 BLAB10 RBLB10 RBLC10
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA10 VBN VBP VDD VSS weiro_column
xcol11 BLA11 BLAB11 RBLB11 RBLC11
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA11 VBN VBP VDD VSS weiro_column
xcol12 BLA12 BLAB12 RBLB12 RBLC12
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA12 VBN VBP VDD VSS weiro_column
xcol13 BLA13 BLAB13 RBLB13 RBLC13
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA13 VBN VBP VDD VSS weiro_column
xcol14 BLA14 BLAB14 RBLB14 RBLC14
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA14 VBN VBP VDD VSS weiro_column
xcol15 BLA15 BLAB15 RBLB15 RBLC15
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQA IDLEA OUTA15 VBN VBP VDD VSS weiro_column

* WRITE DRIVERS
xwdrv0 BLA0 BLAB0 D0 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv1 BLA1 BLAB1 D1 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv2 BLA2 BLAB2 D2 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv3 BLA3 BLAB3 D3 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv4 BLA4 BLAB4 D4 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv5 BLA5 BLAB5 D5 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv6 BLA6 BLAB6 D6 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv7 BLA7 BLAB7 D7 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv8 BLA8 BLAB8 D8 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv9 BLA9 BLAB9 D9 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv10 BLA10 BLAB10 D10 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv11 BLA11 BLAB11 D11 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv12 BLA12 BLAB12 D12 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv13 BLA13 BLAB13 D13 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv14 BLA14 BLAB14 D14 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv
xwdrv15 BLA15 BLAB15 D15 WEN RDA RSTA VBN VBP VDD VSS weiro_wdrv

* PORT-B AND PORT-C REFERENCES AND SENSE
xdummyb0 REFB0 DWLB VDD VSS weiro_dummy
xsenseb0 RBLB0 REFB0 OUTB0 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc0 REFC0 DWLC VDD VSS weiro_dummy
xsensec0 RBLC0 REFC0 OUTC0 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb1 REFB1 DWLB VDD VSS weiro_dummy
xsenseb1 RBLB1 REFB1 OUTB1 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc1 REFC1 DWLC VDD VSS weiro_dummy
xsensec1 RBLC1 REFC1 OUTC1 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb2 REFB2 DWLB VDD VSS weiro_dummy
xsenseb2 RBLB2 REFB2 OUTB2 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc2 REFC2 DWLC VDD VSS weiro_dummy
xsensec2 RBLC2 REFC2 OUTC2 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb3 REFB3 DWLB VDD VSS weiro_dummy
xsenseb3 RBLB3 REFB3 OUTB3 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc3 REFC3 DWLC VDD VSS weiro_dummy
xsensec3 RBLC3 REFC3 OUTC3 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb4 REFB4 DWLB VDD VSS weiro_dummy
xsenseb4 RBLB4 REFB4 OUTB4 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc4 REFC4 DWLC VDD VSS weiro_dummy
xsensec4 RBLC4 REFC4 OUTC4 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb5 REFB5 DWLB VDD VSS weiro_dummy
xsenseb5 RBLB5 REFB5 OUTB5 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc5 REFC5 DWLC VDD VSS weiro_dummy
xsensec5 RBLC5 REFC5 OUTC5 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb6 REFB6 DWLB VDD VSS weiro_dummy
xsenseb6 RBLB6 REFB6 OUTB6 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc6 REFC6 DWLC VDD VSS weiro_dummy
xsensec6 RBLC6 REFC6 OUTC6 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb7 REFB7 DWLB VDD VSS weiro_dummy
xsenseb7 RBLB7 REFB7 OUTB7 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc7 REFC7 DWLC VDD VSS weiro_dummy
xsensec7 RBLC7 REFC7 OUTC7 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb8 REFB8 DWLB VDD VSS weiro_dummy
xsenseb8 RBLB8 REFB8 OUTB8 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc8 REFC8 DWLC VDD VSS weiro_dummy
xsensec8 RBLC8 REFC8 OUTC8 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb9 REFB9 DWLB VDD VSS weiro_dummy
xsenseb9 RBLB9 REFB9 OUTB9 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc9 REFC9 DWLC VDD VSS weiro_dummy
xsensec9 RBLC9 REFC9 OUTC9 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb10 REFB10 DWLB VDD VSS weiro_dummy
xsenseb10 RBLB10 REFB10 OUTB10 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc10 REFC10 DWLC VDD VSS weiro_dummy
xsensec10 RBLC10 REFC10 OUTC10 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb11 REFB11 DWLB VDD VSS weiro_dummy
xsenseb11 RBLB11 REFB11 OUTB11 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc11 REFC11 DWLC VDD VSS weiro_dummy
xsensec11 RBLC11 REFC11 OUTC11 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb12 REFB12 DWLB VDD VSS weiro_dummy
xsenseb12 RBLB12 REFB12 OUTB12 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc12 REFC12 DWLC VDD VSS weiro_dummy
xsensec12 RBLC12 REFC12 OUTC12 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb13 REFB13 DWLB VDD VSS weiro_dummy
xsenseb13 RBLB13 REFB13 OUTB13 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc13 REFC13 DWLC VDD VSS weiro_dummy
xsensec13 RBLC13 REFC13 OUTC13 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb14 REFB14 DWLB VDD VSS weiro_dummy
xsenseb14 RBLB14 REFB14 OUTB14 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc14 REFC14 DWLC VDD VSS weiro_dummy
xsensec14 RBLC14 REFC14 OUTC14 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense
xdummyb15 REFB15 DWLB VDD VSS weiro_dummy
xsenseb15 RBLB15 REFB15 OUTB15 SENB EQB IDLEB VBN VBP VDD VSS weiro_sense
xdummyc15 REFC15 DWLC VDD VSS weiro_dummy
xsensec15 RBLC15 REFC15 OUTC15 SENC EQC IDLEC VBN VBP VDD VSS weiro_sense

* WIRE LOADS
* wordlines, dummy wordlines and enables over 16 columns (56 um)
xwwla0 WLA0 VSS cparasitic C=11f
xwwla1 WLA1 VSS cparasitic C=11f
xwwla2 WLA2 VSS cparasitic C=11f
xwwla3 WLA3 VSS cparasitic C=11f
xwwla4 WLA4 VSS cparasitic C=11f
xwwla5 WLA5 VSS cparasitic C=11f
xwwla6 WLA6 VSS cparasitic C=11f
xwwla7 WLA7 VSS cparasitic C=11f
xwwla8 WLA8 VSS cparasitic C=11f
xwwla9 WLA9 VSS cparasitic C=11f
xwwla10 WLA10 VSS cparasitic C=11f
xwwla11 WLA11 VSS cparasitic C=11f
xwwla12 WLA12 VSS cparasitic C=11f
xwwla13 WLA13 VSS cparasitic C=11f
xwwla14 WLA14 VSS cparasitic C=11f
xwwla15 WLA15 VSS cparasitic C=11f
xwwlb0 WLB0 VSS cparasitic C=11f
xwwlb1 WLB1 VSS cparasitic C=11f
xwwlb2 WLB2 VSS cparasitic C=11f
xwwlb3 WLB3 VSS cparasitic C=11f
xwwlb4 WLB4 VSS cparasitic C=11f
xwwlb5 WLB5 VSS cparasitic C=11f
xwwlb6 WLB6 VSS cparasitic C=11f
xwwlb7 WLB7 VSS cparasitic C=11f
xwwlb8 WLB8 VSS cparasitic C=11f
xwwlb9 WLB9 VSS cparasitic C=11f
xwwlb10 WLB10 VSS cparasitic C=11f
xwwlb11 WLB11 VSS cparasitic C=11f
xwwlb12 WLB12 VSS cparasitic C=11f
xwwlb13 WLB13 VSS cparasitic C=11f
xwwlb14 WLB14 VSS cparasitic C=11f
xwwlb15 WLB15 VSS cparasitic C=11f
xwwlc0 WLC0 VSS cparasitic C=11f
xwwlc1 WLC1 VSS cparasitic C=11f
xwwlc2 WLC2 VSS cparasitic C=11f
xwwlc3 WLC3 VSS cparasitic C=11f
xwwlc4 WLC4 VSS cparasitic C=11f
xwwlc5 WLC5 VSS cparasitic C=11f
xwwlc6 WLC6 VSS cparasitic C=11f
xwwlc7 WLC7 VSS cparasitic C=11f
xwwlc8 WLC8 VSS cparasitic C=11f
xwwlc9 WLC9 VSS cparasitic C=11f
xwwlc10 WLC10 VSS cparasitic C=11f
xwwlc11 WLC11 VSS cparasitic C=11f
xwwlc12 WLC12 VSS cparasitic C=11f
xwwlc13 WLC13 VSS cparasitic C=11f
xwwlc14 WLC14 VSS cparasitic C=11f
xwwlc15 WLC15 VSS cparasitic C=11f
xwdwla DWLA VSS cparasitic C=11f
xwdwlb DWLB VSS cparasitic C=11f
xwdwlc DWLC VSS cparasitic C=11f
xwsena SENA VSS cparasitic C=11f
xwsenb SENB VSS cparasitic C=11f
xwsenc SENC VSS cparasitic C=11f
xweqa EQA VSS cparasitic C=11f
xweqb EQB VSS cparasitic C=11f
xweqc EQC VSS cparasitic C=11f
xwrsta RSTA VSS cparasitic C=11f
xwwen WEN VSS cparasitic C=11f
xwrda RDA VSS cparasitic C=11f
* short reference lines of the port-B and port-C amplifiers
xwrefb0 REFB0 VSS cparasitic C=1.0f
xwrefc0 REFC0 VSS cparasitic C=1.0f
xwrefb1 REFB1 VSS cparasitic C=1.0f
xwrefc1 REFC1 VSS cparasitic C=1.0f
xwrefb2 REFB2 VSS cparasitic C=1.0f
xwrefc2 REFC2 VSS cparasitic C=1.0f
xwrefb3 REFB3 VSS cparasitic C=1.0f
xwrefc3 REFC3 VSS cparasitic C=1.0f
xwrefb4 REFB4 VSS cparasitic C=1.0f
xwrefc4 REFC4 VSS cparasitic C=1.0f
xwrefb5 REFB5 VSS cparasitic C=1.0f
xwrefc5 REFC5 VSS cparasitic C=1.0f
xwrefb6 REFB6 VSS cparasitic C=1.0f
xwrefc6 REFC6 VSS cparasitic C=1.0f
xwrefb7 REFB7 VSS cparasitic C=1.0f
xwrefc7 REFC7 VSS cparasitic C=1.0f
xwrefb8 REFB8 VSS cparasitic C=1.0f
xwrefc8 REFC8 VSS cparasitic C=1.0f
xwrefb9 REFB9 VSS cparasitic C=1.0f
xwrefc9 REFC9 VSS cparasitic C=1.0f
xwrefb10 REFB10 VSS cparasitic C=1.0f
xwrefc10 REFC10 VSS cparasitic C=1.0f
xwrefb11 REFB11 VSS cparasitic C=1.0f
xwrefc11 REFC11 VSS cparasitic C=1.0f
xwrefb12 REFB12 VSS cparasitic C=1.0f
xwrefc12 REFC12 VSS cparasitic C=1.0f
xwrefb13 REFB13 VSS cparasitic C=1.0f
xwrefc13 REFC13 VSS cparasitic C=1.0f
xwrefb14 REFB14 VSS cparasitic C=1.0f
xwrefc14 REFC14 VSS cparasitic C=1.0f
xwrefb15 REFB15 VSS cparasitic C=1.0f
xwrefc15 REFC15 VSS cparasitic C=1.0f
* OUT of the port-B and port-C amplifiers to their data-out latches, as port A's in the column
xwoutb0 OUTB0 VSS cparasitic C=10f
xwoutc0 OUTC0 VSS cparasitic C=10f
xwoutb1 OUTB1 VSS cparasitic C=10f
xwoutc1 OUTC1 VSS cparasitic C=10f
xwoutb2 OUTB2 VSS cparasitic C=10f
xwoutc2 OUTC2 VSS cparasitic C=10f
xwoutb3 OUTB3 VSS cparasitic C=10f
xwoutc3 OUTC3 VSS cparasitic C=10f
xwoutb4 OUTB4 VSS cparasitic C=10f
xwoutc4 OUTC4 VSS cparasitic C=10f
xwoutb5 OUTB5 VSS cparasitic C=10f
xwoutc5 OUTC5 VSS cparasitic C=10f
xwoutb6 OUTB6 VSS cparasitic C=10f
xwoutc6 OUTC6 VSS cparasitic C=10f
xwoutb7 OUTB7 VSS cparasitic C=10f
xwoutc7 OUTC7 VSS cparasitic C=10f
xwoutb8 OUTB8 VSS cparasitic C=10f
xwoutc8 OUTC8 VSS cparasitic C=10f
xwoutb9 OUTB9 VSS cparasitic C=10f
xwoutc9 OUTC9 VSS cparasitic C=10f
xwoutb10 OUTB10 VSS cparasitic C=10f
xwoutc10 OUTC10 VSS cparasitic C=10f
xwoutb11 OUTB11 VSS cparasitic C=10f
xwoutc11 OUTC11 VSS cparasitic C=10f
xwoutb12 OUTB12 VSS cparasitic C=10f
xwoutc12 OUTC12 VSS cparasitic C=10f
xwoutb13 OUTB13 VSS cparasitic C=10f
xwoutc13 OUTC13 VSS cparasitic C=10f
xwoutb14 OUTB14 VSS cparasitic C=10f
xwoutc14 OUTC14 VSS cparasitic C=10f
xwoutb15 OUTB15 VSS cparasitic C=10f
xwoutc15 OUTC15 VSS cparasitic C=10f
.ends
