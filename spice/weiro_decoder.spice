.subckt weiro_decoder A3 A2 A1 A0 EN REN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL SEN VDD VSS

* ADDRESS COMPLEMENTS
* each true and complement line drives two NAND3 inputs
XPA3B A3B A3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNA3B A3B A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA2B A2B A2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNA2B A2B A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1B A1B A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNA1B A1B A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA0B A0B A0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNA0B A0B A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PREDECODERS
* NAND3 with EN at the top of the stack, since EN arrives last and times the row
* stack NMOS 1.5u against three in series, PMOS 1.0u parallel
* line inverter 1u/2u drives four NAND2 inputs and 8.3 fF of vertical wire
XNPH0e PH0_n EN PH0_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH0x PH0_m1 A3B PH0_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH0y PH0_m2 A2B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPH0e PH0_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH0x PH0_n A3B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH0y PH0_n A2B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPH0i PH0 PH0_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPH0i PH0 PH0_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPH0 PH0 VSS cparasitic C=8.3f
XNPH1e PH1_n EN PH1_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH1x PH1_m1 A3B PH1_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH1y PH1_m2 A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPH1e PH1_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH1x PH1_n A3B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH1y PH1_n A2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPH1i PH1 PH1_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPH1i PH1 PH1_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPH1 PH1 VSS cparasitic C=8.3f
XNPH2e PH2_n EN PH2_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH2x PH2_m1 A3 PH2_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH2y PH2_m2 A2B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPH2e PH2_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH2x PH2_n A3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH2y PH2_n A2B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPH2i PH2 PH2_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPH2i PH2 PH2_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPH2 PH2 VSS cparasitic C=8.3f
XNPH3e PH3_n EN PH3_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH3x PH3_m1 A3 PH3_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPH3y PH3_m2 A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPH3e PH3_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH3x PH3_n A3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPH3y PH3_n A2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPH3i PH3 PH3_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPH3i PH3 PH3_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPH3 PH3 VSS cparasitic C=8.3f
XNPL0e PL0_n EN PL0_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL0x PL0_m1 A1B PL0_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL0y PL0_m2 A0B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPL0e PL0_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL0x PL0_n A1B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL0y PL0_n A0B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPL0i PL0 PL0_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPL0i PL0 PL0_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPL0 PL0 VSS cparasitic C=8.3f
XNPL1e PL1_n EN PL1_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL1x PL1_m1 A1B PL1_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL1y PL1_m2 A0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPL1e PL1_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL1x PL1_n A1B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL1y PL1_n A0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPL1i PL1 PL1_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPL1i PL1 PL1_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPL1 PL1 VSS cparasitic C=8.3f
XNPL2e PL2_n EN PL2_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL2x PL2_m1 A1 PL2_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL2y PL2_m2 A0B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPL2e PL2_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL2x PL2_n A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL2y PL2_n A0B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPL2i PL2 PL2_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPL2i PL2 PL2_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPL2 PL2 VSS cparasitic C=8.3f
XNPL3e PL3_n EN PL3_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL3x PL3_m1 A1 PL3_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNPL3y PL3_m2 A0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPPL3e PL3_n EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL3x PL3_n A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPPL3y PL3_n A0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNPL3i PL3 PL3_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPPL3i PL3 PL3_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcPL3 PL3 VSS cparasitic C=8.3f

* ROWS
* NAND2 NMOS 1u in series pulls SELN down, PMOS 0.6u only releases the row
XNR0a SELN0 PH0 R0_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR0b R0_m PL0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR0a SELN0 PH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR0b SELN0 PL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD0 SELN0 WL0 VDD VSS weiro_wldrv
Xc0 WL0 VSS cparasitic C=11f
XNR1a SELN1 PH0 R1_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR1b R1_m PL1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR1a SELN1 PH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR1b SELN1 PL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD1 SELN1 WL1 VDD VSS weiro_wldrv
Xc1 WL1 VSS cparasitic C=11f
XNR2a SELN2 PH0 R2_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR2b R2_m PL2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR2a SELN2 PH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR2b SELN2 PL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD2 SELN2 WL2 VDD VSS weiro_wldrv
Xc2 WL2 VSS cparasitic C=11f
XNR3a SELN3 PH0 R3_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR3b R3_m PL3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR3a SELN3 PH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR3b SELN3 PL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD3 SELN3 WL3 VDD VSS weiro_wldrv
Xc3 WL3 VSS cparasitic C=11f
XNR4a SELN4 PH1 R4_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR4b R4_m PL0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR4a SELN4 PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR4b SELN4 PL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD4 SELN4 WL4 VDD VSS weiro_wldrv
Xc4 WL4 VSS cparasitic C=11f
XNR5a SELN5 PH1 R5_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR5b R5_m PL1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR5a SELN5 PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR5b SELN5 PL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD5 SELN5 WL5 VDD VSS weiro_wldrv
Xc5 WL5 VSS cparasitic C=11f
XNR6a SELN6 PH1 R6_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR6b R6_m PL2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR6a SELN6 PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR6b SELN6 PL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD6 SELN6 WL6 VDD VSS weiro_wldrv
Xc6 WL6 VSS cparasitic C=11f
XNR7a SELN7 PH1 R7_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR7b R7_m PL3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR7a SELN7 PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR7b SELN7 PL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD7 SELN7 WL7 VDD VSS weiro_wldrv
Xc7 WL7 VSS cparasitic C=11f
XNR8a SELN8 PH2 R8_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR8b R8_m PL0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR8a SELN8 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR8b SELN8 PL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD8 SELN8 WL8 VDD VSS weiro_wldrv
Xc8 WL8 VSS cparasitic C=11f
XNR9a SELN9 PH2 R9_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR9b R9_m PL1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR9a SELN9 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR9b SELN9 PL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD9 SELN9 WL9 VDD VSS weiro_wldrv
Xc9 WL9 VSS cparasitic C=11f
XNR10a SELN10 PH2 R10_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR10b R10_m PL2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR10a SELN10 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR10b SELN10 PL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD10 SELN10 WL10 VDD VSS weiro_wldrv
Xc10 WL10 VSS cparasitic C=11f
XNR11a SELN11 PH2 R11_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR11b R11_m PL3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR11a SELN11 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR11b SELN11 PL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD11 SELN11 WL11 VDD VSS weiro_wldrv
Xc11 WL11 VSS cparasitic C=11f
XNR12a SELN12 PH3 R12_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR12b R12_m PL0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR12a SELN12 PH3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR12b SELN12 PL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD12 SELN12 WL12 VDD VSS weiro_wldrv
Xc12 WL12 VSS cparasitic C=11f
XNR13a SELN13 PH3 R13_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR13b R13_m PL1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR13a SELN13 PH3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR13b SELN13 PL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD13 SELN13 WL13 VDD VSS weiro_wldrv
Xc13 WL13 VSS cparasitic C=11f
XNR14a SELN14 PH3 R14_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR14b R14_m PL2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR14a SELN14 PH3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR14b SELN14 PL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD14 SELN14 WL14 VDD VSS weiro_wldrv
Xc14 WL14 VSS cparasitic C=11f
XNR15a SELN15 PH3 R15_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR15b R15_m PL3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPR15a SELN15 PH3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPR15b SELN15 PL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XD15 SELN15 WL15 VDD VSS weiro_wldrv
Xc15 WL15 VSS cparasitic C=11f

* REPLICA ROW
* same NAND3, line inverter, line wire and NAND2 as a row, always selected while REN is high
XNRPe RP_n REN RP_m1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNRPx RP_m1 VDD RP_m2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNRPy RP_m2 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPRPe RP_n REN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPRPx RP_n VDD VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPRPy RP_n VDD VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNRPi RP RP_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPRPi RP RP_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XcRP RP VSS cparasitic C=8.3f
* REN carries the gates of the seven other NAND3 inputs that EN drives, so both see one slope
XNRPr VSS REN VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7
XPRPr VDD REN VDD VDD sg13_lv_pmos w=7.0u l=0.13u ng=7
* gates of the three NAND2 inputs that a real predecode line also carries
XNRPl VSS RP VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=3
XPRPl VDD RP VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=3
XNRRa SELNR RP RR_m VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNRRb RR_m VDD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XPRRa SELNR RP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPRRb SELNR VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* dummy wordline, a row's driver
XDD SELNR DWL VDD VSS weiro_wldrv
XcDWL DWL VSS cparasitic C=11f

* SENSE ENABLE
* SEN = REN OR replica row, so the amplifiers hold their bitlines before any wordline
* rises and until after it has fallen; a wordline ahead of SEN pulled a read bitline
* about 0.2 V down before the amplifier took the cell current.
XNRS RSEL SELNR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRS RSEL SELNR VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNSNa SENN REN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XNSNb SENN RSEL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPSNa SENP REN VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=2
XPSNb SENN RSEL SENP VDD sg13_lv_pmos w=6.0u l=0.13u ng=2
* 16 amplifiers, about 150 um of gate
XNSE SEN SENN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XPSE SEN SENN VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8
XcSEN SEN VSS cparasitic C=11f

.ends weiro_decoder
