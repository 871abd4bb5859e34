.subckt weiro_ctrl_kit CLK
+ RST_N STANDBY A_ADDR3 A_ADDR2 A_ADDR1 A_ADDR0 A_RE A_WE
+ A_DIN15 A_DIN14 A_DIN13 A_DIN12 A_DIN11 A_DIN10 A_DIN9 A_DIN8
+ A_DIN7 A_DIN6 A_DIN5 A_DIN4 A_DIN3 A_DIN2 A_DIN1 A_DIN0
+ B_ADDR3 B_ADDR2 B_ADDR1 B_ADDR0 B_RE C_ADDR3 C_ADDR2 C_ADDR1
+ C_ADDR0 C_RE
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE QA_DIN15 QA_DIN14
+ QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6
+ QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0 QB_ADDR3 QB_ADDR2
+ QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ BIAS_OFF READY VDD VSS

* CLOCK TREE
xtree CLK ctree VDD VSS weiro_ctrl_tree

* SYNTHESIZED REGISTERS
* ports in the order of the Yosys netlist, bus bits LSB first
xctrl ctree
+ RST_N STANDBY A_ADDR0 A_ADDR1 A_ADDR2 A_ADDR3 A_RE A_WE
+ A_DIN0 A_DIN1 A_DIN2 A_DIN3 A_DIN4 A_DIN5 A_DIN6 A_DIN7
+ A_DIN8 A_DIN9 A_DIN10 A_DIN11 A_DIN12 A_DIN13 A_DIN14 A_DIN15
+ B_ADDR0 B_ADDR1 B_ADDR2 B_ADDR3 B_RE C_ADDR0 C_ADDR1 C_ADDR2
+ C_ADDR3 C_RE
+ r_A_ADDR0 r_A_ADDR1 r_A_ADDR2 r_A_ADDR3 r_A_RE r_A_WE r_A_DIN0 r_A_DIN1
+ r_A_DIN2 r_A_DIN3 r_A_DIN4 r_A_DIN5 r_A_DIN6 r_A_DIN7 r_A_DIN8 r_A_DIN9
+ r_A_DIN10 r_A_DIN11 r_A_DIN12 r_A_DIN13 r_A_DIN14 r_A_DIN15 r_B_ADDR0 r_B_ADDR1
+ r_B_ADDR2 r_B_ADDR3 r_B_RE r_C_ADDR0 r_C_ADDR1 r_C_ADDR2 r_C_ADDR3 r_C_RE
+ r_BIAS_OFF r_READY VDD VSS weiro_ctrl

* OUTPUT BUFFERS
xout
+ r_A_ADDR3 r_A_ADDR2 r_A_ADDR1 r_A_ADDR0 r_A_RE r_A_WE r_A_DIN15 r_A_DIN14
+ r_A_DIN13 r_A_DIN12 r_A_DIN11 r_A_DIN10 r_A_DIN9 r_A_DIN8 r_A_DIN7 r_A_DIN6
+ r_A_DIN5 r_A_DIN4 r_A_DIN3 r_A_DIN2 r_A_DIN1 r_A_DIN0 r_B_ADDR3 r_B_ADDR2
+ r_B_ADDR1 r_B_ADDR0 r_B_RE r_C_ADDR3 r_C_ADDR2 r_C_ADDR1 r_C_ADDR0 r_C_RE
+ r_BIAS_OFF r_READY
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE QA_DIN15 QA_DIN14
+ QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6
+ QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0 QB_ADDR3 QB_ADDR2
+ QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ BIAS_OFF READY VDD VSS weiro_ctrl_outbuf
.ends
