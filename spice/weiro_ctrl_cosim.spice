.subckt weiro_ctrl_cosim CLK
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

* BRIDGES IN
aadc [ctree
+ RST_N STANDBY A_ADDR3 A_ADDR2 A_ADDR1 A_ADDR0 A_RE A_WE
+ A_DIN15 A_DIN14 A_DIN13 A_DIN12 A_DIN11 A_DIN10 A_DIN9 A_DIN8
+ A_DIN7 A_DIN6 A_DIN5 A_DIN4 A_DIN3 A_DIN2 A_DIN1 A_DIN0
+ B_ADDR3 B_ADDR2 B_ADDR1 B_ADDR0 B_RE C_ADDR3 C_ADDR2 C_ADDR1
+ C_ADDR0 C_RE
+ ] [d_clk
+ d_RST_N d_STANDBY d_A_ADDR3 d_A_ADDR2 d_A_ADDR1 d_A_ADDR0 d_A_RE d_A_WE
+ d_A_DIN15 d_A_DIN14 d_A_DIN13 d_A_DIN12 d_A_DIN11 d_A_DIN10 d_A_DIN9 d_A_DIN8
+ d_A_DIN7 d_A_DIN6 d_A_DIN5 d_A_DIN4 d_A_DIN3 d_A_DIN2 d_A_DIN1 d_A_DIN0
+ d_B_ADDR3 d_B_ADDR2 d_B_ADDR1 d_B_ADDR0 d_B_RE d_C_ADDR3 d_C_ADDR2 d_C_ADDR1
+ d_C_ADDR0 d_C_RE
+ ] weiro_ctrl_adc

* REGISTERS
* The deck defines weiro_ctrl_model (d_cosim on build/weiro_ctrl.vvp, delay tlogic).
actrl [d_clk
+ d_RST_N d_STANDBY d_A_ADDR3 d_A_ADDR2 d_A_ADDR1 d_A_ADDR0 d_A_RE d_A_WE
+ d_A_DIN15 d_A_DIN14 d_A_DIN13 d_A_DIN12 d_A_DIN11 d_A_DIN10 d_A_DIN9 d_A_DIN8
+ d_A_DIN7 d_A_DIN6 d_A_DIN5 d_A_DIN4 d_A_DIN3 d_A_DIN2 d_A_DIN1 d_A_DIN0
+ d_B_ADDR3 d_B_ADDR2 d_B_ADDR1 d_B_ADDR0 d_B_RE d_C_ADDR3 d_C_ADDR2 d_C_ADDR1
+ d_C_ADDR0 d_C_RE
+ ] [
+ q_A_ADDR3 q_A_ADDR2 q_A_ADDR1 q_A_ADDR0 q_A_RE q_A_WE q_A_DIN15 q_A_DIN14
+ q_A_DIN13 q_A_DIN12 q_A_DIN11 q_A_DIN10 q_A_DIN9 q_A_DIN8 q_A_DIN7 q_A_DIN6
+ q_A_DIN5 q_A_DIN4 q_A_DIN3 q_A_DIN2 q_A_DIN1 q_A_DIN0 q_B_ADDR3 q_B_ADDR2
+ q_B_ADDR1 q_B_ADDR0 q_B_RE q_C_ADDR3 q_C_ADDR2 q_C_ADDR1 q_C_ADDR0 q_C_RE
+ q_BIAS_OFF q_READY] weiro_ctrl_model

* BRIDGES OUT
adac [
+ q_A_ADDR3 q_A_ADDR2 q_A_ADDR1 q_A_ADDR0 q_A_RE q_A_WE q_A_DIN15 q_A_DIN14
+ q_A_DIN13 q_A_DIN12 q_A_DIN11 q_A_DIN10 q_A_DIN9 q_A_DIN8 q_A_DIN7 q_A_DIN6
+ q_A_DIN5 q_A_DIN4 q_A_DIN3 q_A_DIN2 q_A_DIN1 q_A_DIN0 q_B_ADDR3 q_B_ADDR2
+ q_B_ADDR1 q_B_ADDR0 q_B_RE q_C_ADDR3 q_C_ADDR2 q_C_ADDR1 q_C_ADDR0 q_C_RE
+ q_READY] [
+ r_A_ADDR3 r_A_ADDR2 r_A_ADDR1 r_A_ADDR0 r_A_RE r_A_WE r_A_DIN15 r_A_DIN14
+ r_A_DIN13 r_A_DIN12 r_A_DIN11 r_A_DIN10 r_A_DIN9 r_A_DIN8 r_A_DIN7 r_A_DIN6
+ r_A_DIN5 r_A_DIN4 r_A_DIN3 r_A_DIN2 r_A_DIN1 r_A_DIN0 r_B_ADDR3 r_B_ADDR2
+ r_B_ADDR1 r_B_ADDR0 r_B_RE r_C_ADDR3 r_C_ADDR2 r_C_ADDR1 r_C_ADDR0 r_C_RE
+ r_READY] weiro_ctrl_dac
* BIAS_OFF reads unknown as 0 so that the bias is on in the operating point
adacbias [q_BIAS_OFF] [r_BIAS_OFF] weiro_ctrl_dac_bias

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
