.subckt weiro_column BLA BLAB RBLB RBLC
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLC0 WLC1 WLC2 WLC3 WLC4 WLC5 WLC6 WLC7 WLC8 WLC9 WLC10 WLC11 WLC12 WLC13 WLC14 WLC15
+ DWLA SENA EQ IDLEA OUTA VBN VBP VDD VSS

* CELLS
xcell0 BLA BLAB RBLB RBLC WLA0 WLB0 WLC0 VDD VSS weiro_bitcell
xcell1 BLA BLAB RBLB RBLC WLA1 WLB1 WLC1 VDD VSS weiro_bitcell
xcell2 BLA BLAB RBLB RBLC WLA2 WLB2 WLC2 VDD VSS weiro_bitcell
xcell3 BLA BLAB RBLB RBLC WLA3 WLB3 WLC3 VDD VSS weiro_bitcell
xcell4 BLA BLAB RBLB RBLC WLA4 WLB4 WLC4 VDD VSS weiro_bitcell
xcell5 BLA BLAB RBLB RBLC WLA5 WLB5 WLC5 VDD VSS weiro_bitcell
xcell6 BLA BLAB RBLB RBLC WLA6 WLB6 WLC6 VDD VSS weiro_bitcell
xcell7 BLA BLAB RBLB RBLC WLA7 WLB7 WLC7 VDD VSS weiro_bitcell
xcell8 BLA BLAB RBLB RBLC WLA8 WLB8 WLC8 VDD VSS weiro_bitcell
xcell9 BLA BLAB RBLB RBLC WLA9 WLB9 WLC9 VDD VSS weiro_bitcell
xcell10 BLA BLAB RBLB RBLC WLA10 WLB10 WLC10 VDD VSS weiro_bitcell
xcell11 BLA BLAB RBLB RBLC WLA11 WLB11 WLC11 VDD VSS weiro_bitcell
xcell12 BLA BLAB RBLB RBLC WLA12 WLB12 WLC12 VDD VSS weiro_bitcell
xcell13 BLA BLAB RBLB RBLC WLA13 WLB13 WLC13 VDD VSS weiro_bitcell
xcell14 BLA BLAB RBLB RBLC WLA14 WLB14 WLC14 VDD VSS weiro_bitcell
xcell15 BLA BLAB RBLB RBLC WLA15 WLB15 WLC15 VDD VSS weiro_bitcell

* PORT-A REFERENCE AND SENSE
xdummya REFA DWLA VDD VSS weiro_dummy
xsensea BLA REFA OUTA SENA EQ IDLEA VBN VBP VDD VSS weiro_sense

* WIRE LOADS
* bitlines over 16 cells (42 um), reference line over one dummy pitch
xwbla BLA VSS cparasitic C=8.3f
xwblab BLAB VSS cparasitic C=8.3f
xwrblb RBLB VSS cparasitic C=8.3f
xwrblc RBLC VSS cparasitic C=8.3f
xwrefa REFA VSS cparasitic C=1.0f
* OUT to its data-out latch: two amplifier rows and up to six latch rows down, and up to
* 7 um across to a latch in a row of eight, about 50 um
xwouta OUTA VSS cparasitic C=10f
.ends
