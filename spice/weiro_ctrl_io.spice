.subckt weiro_ctrl_tree CLK CTREE VDD VSS
* Stands for the routed clock tree. Sized so that the registered outputs reach
* the QA_ADDR pins 0.94 ns after CLK at ss_cold, the routed flow's latest.
xtree1 ctree1 CLK VDD VSS sg13g2_buf_2
xtree2 ctree2 ctree1 VDD VSS sg13g2_buf_2
xtree3 ctree3 ctree2 VDD VSS sg13g2_buf_2
xtree4 CTREE ctree3 VDD VSS sg13g2_buf_2
xtreeload1 ctree_load1 CTREE VDD VSS sg13g2_inv_4
xtreeload2 ctree_load2 CTREE VDD VSS sg13g2_inv_4
xtreeload3 ctree_load3 CTREE VDD VSS sg13g2_inv_4
xtreewire CTREE VSS cparasitic C=3f
.ends

.subckt weiro_ctrl_outbuf
+ RA_ADDR3 RA_ADDR2 RA_ADDR1 RA_ADDR0 RA_RE RA_WE RA_DIN15 RA_DIN14
+ RA_DIN13 RA_DIN12 RA_DIN11 RA_DIN10 RA_DIN9 RA_DIN8 RA_DIN7 RA_DIN6
+ RA_DIN5 RA_DIN4 RA_DIN3 RA_DIN2 RA_DIN1 RA_DIN0 RB_ADDR3 RB_ADDR2
+ RB_ADDR1 RB_ADDR0 RB_RE RC_ADDR3 RC_ADDR2 RC_ADDR1 RC_ADDR0 RC_RE
+ RBIAS_OFF RREADY
+ QA_ADDR3 QA_ADDR2 QA_ADDR1 QA_ADDR0 QA_RE QA_WE QA_DIN15 QA_DIN14
+ QA_DIN13 QA_DIN12 QA_DIN11 QA_DIN10 QA_DIN9 QA_DIN8 QA_DIN7 QA_DIN6
+ QA_DIN5 QA_DIN4 QA_DIN3 QA_DIN2 QA_DIN1 QA_DIN0 QB_ADDR3 QB_ADDR2
+ QB_ADDR1 QB_ADDR0 QB_RE QC_ADDR3 QC_ADDR2 QC_ADDR1 QC_ADDR0 QC_RE
+ BIAS_OFF READY VDD VSS
xba_addr3 QA_ADDR3 RA_ADDR3 VDD VSS sg13g2_buf_2
xba_addr2 QA_ADDR2 RA_ADDR2 VDD VSS sg13g2_buf_2
xba_addr1 QA_ADDR1 RA_ADDR1 VDD VSS sg13g2_buf_2
xba_addr0 QA_ADDR0 RA_ADDR0 VDD VSS sg13g2_buf_2
xba_re QA_RE RA_RE VDD VSS sg13g2_buf_2
xba_we QA_WE RA_WE VDD VSS sg13g2_buf_2
xba_din15 QA_DIN15 RA_DIN15 VDD VSS sg13g2_buf_1
xba_din14 QA_DIN14 RA_DIN14 VDD VSS sg13g2_buf_1
xba_din13 QA_DIN13 RA_DIN13 VDD VSS sg13g2_buf_1
xba_din12 QA_DIN12 RA_DIN12 VDD VSS sg13g2_buf_1
xba_din11 QA_DIN11 RA_DIN11 VDD VSS sg13g2_buf_1
xba_din10 QA_DIN10 RA_DIN10 VDD VSS sg13g2_buf_1
xba_din9 QA_DIN9 RA_DIN9 VDD VSS sg13g2_buf_1
xba_din8 QA_DIN8 RA_DIN8 VDD VSS sg13g2_buf_1
xba_din7 QA_DIN7 RA_DIN7 VDD VSS sg13g2_buf_1
xba_din6 QA_DIN6 RA_DIN6 VDD VSS sg13g2_buf_1
xba_din5 QA_DIN5 RA_DIN5 VDD VSS sg13g2_buf_1
xba_din4 QA_DIN4 RA_DIN4 VDD VSS sg13g2_buf_1
xba_din3 QA_DIN3 RA_DIN3 VDD VSS sg13g2_buf_1
xba_din2 QA_DIN2 RA_DIN2 VDD VSS sg13g2_buf_1
xba_din1 QA_DIN1 RA_DIN1 VDD VSS sg13g2_buf_1
xba_din0 QA_DIN0 RA_DIN0 VDD VSS sg13g2_buf_1
xbb_addr3 QB_ADDR3 RB_ADDR3 VDD VSS sg13g2_buf_2
xbb_addr2 QB_ADDR2 RB_ADDR2 VDD VSS sg13g2_buf_2
xbb_addr1 QB_ADDR1 RB_ADDR1 VDD VSS sg13g2_buf_2
xbb_addr0 QB_ADDR0 RB_ADDR0 VDD VSS sg13g2_buf_2
xbb_re QB_RE RB_RE VDD VSS sg13g2_buf_2
xbc_addr3 QC_ADDR3 RC_ADDR3 VDD VSS sg13g2_buf_2
xbc_addr2 QC_ADDR2 RC_ADDR2 VDD VSS sg13g2_buf_2
xbc_addr1 QC_ADDR1 RC_ADDR1 VDD VSS sg13g2_buf_2
xbc_addr0 QC_ADDR0 RC_ADDR0 VDD VSS sg13g2_buf_2
xbc_re QC_RE RC_RE VDD VSS sg13g2_buf_2
xbbias_off BIAS_OFF RBIAS_OFF VDD VSS sg13g2_buf_1
xbready READY RREADY VDD VSS sg13g2_buf_1
.ends
