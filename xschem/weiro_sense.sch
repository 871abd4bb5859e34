v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bitline common-gate NMOS, weak inversion, wide for the gate budget} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=BL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=DP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=BL}
T {bitline common-gate PMOS, own n-well on BL for the gate budget} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNR l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=DNR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=REF}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {matches MNB} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPR l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=REF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=DPR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=REF}
T {matches MPB} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MLPR l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=SP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=DNR}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=DNR}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {reference diode, small gate area so that DNR follows the dummy within a fraction of the read, wide for a low VSG} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MLPB l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=SP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=DNR}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=DN}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VDD}
T {current-source load, copy of MLPR, no diode in the bitline stack} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MLNR l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=DPR}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=DPR}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=SN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VSS}
T {reference diode, long so that DP stays between the MPB and MLNB limits from ss_cold to ff_hot} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MLNB l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=DP}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=SN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {bitline-side diode, matches MLNR, so DP stays at its balance level for every datum} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=IDLEP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=SP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {mirror source switch, on whenever the port is not idle. 8 um drops 5 mV at the stack current. 32 um cost about 100 fC of gate charge in every read} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=SN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=IDLEB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
T {mirror source switch, on whenever the port is not idle, half of MSP} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MTN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=DNR}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=PREB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=DN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=VDD}
T {ties DN to its reference twin until SEN rises, so the read starts from balance, 4 um because DN sits only 0.64 V from VSS at ss_cold} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPO l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=SP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=DN}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {output pull-up, half of MLPB at its length, so that it conducts at balance} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPM l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=SP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=DNR}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=NM}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {matches MPO on the reference twin DNR} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNM l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=NM}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=NM}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
T {mirror diode for the pull-down, long so that MNO copies it at OUT levels far from NM} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=NM}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
T {output pull-down, a copy of MNM, so OUT holds still while DN equals DNR} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MTM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=NM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=PRE}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=DPR}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
T {presets the pull-down mirror to the NMOS diode level until SEN rises, because MPM alone takes several ns to charge NM from VSS at ss_cold} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=IDLE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {parks OUT at VSS while the port is idle} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MXP l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=OUT}
C {devices/lab_pin.sym} 420 830 0 0 {name=l71 lab=VM}
C {devices/lab_pin.sym} 420 800 0 0 {name=l72 lab=VDD}
T {replica of the latch input inverter, PMOS narrowed so that OUT starts about 40 mV below the latch threshold, because a stored 1 reaches OUT later than a stored 0} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MXN l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l73 lab=VM}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 820 830 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=VSS}
T {replica of the latch input inverter} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=PRE}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l79 lab=VM}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l80 lab=VSS}
T {closes the replica on OUT until SEN rises, so OUT starts just below the latch threshold} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=VM}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=PREB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=OUT}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
T {as MEN} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l87 lab=DN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l88 lab=VSS}
T {clamp, feeds DN the cell current beyond the load once OUT is high with a stored 0, so BL stops moving. It needs OUT a threshold above DN, so it stays off near the latch threshold and adds no offset. 4 um, because 2 um let a stored 0 pull BL 143 mV down at ss_cold} 440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MHN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l91 lab=BL}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l92 lab=VSS}
T {bitline hold, long and narrow so that a BL pulled to VSS draws only about 7 uA} 840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MHP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l93 lab=BL}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l94 lab=VBP}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l96 lab=BL}
T {bitline hold, own n-well like MPB} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MHNR l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=REF}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {reference-line hold, as MHN} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MHPR l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=REF}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=VBP}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=REF}
T {reference-line hold, as MHP} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=SEN}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 lab=PX}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=VDD}
T {PRE = NOR(SEN, IDLE)} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=PX}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=IDLE}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 lab=PRE}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VDD}
T {PRE = NOR(SEN, IDLE)} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l113 lab=PRE}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=SEN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l116 lab=VSS}
T {PRE = NOR(SEN, IDLE)} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l117 lab=PRE}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l118 lab=IDLE}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l120 lab=VSS}
T {PRE = NOR(SEN, IDLE)} 440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l122 lab=PRE}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l123 lab=PREB}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l124 lab=VDD}
T {PRE inverter} 840 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MPIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l125 lab=PREB}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l126 lab=PRE}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l128 lab=VSS}
T {PRE inverter} 1240 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=IDLE}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l131 lab=IDLEB}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l132 lab=VDD}
T {IDLE inverter for MSN and the MSP driver} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MIIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l133 lab=IDLEB}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l134 lab=IDLE}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l136 lab=VSS}
T {IDLE inverter for MSN and the MSP driver} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MIDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l138 lab=IDLEB}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l139 lab=IDLEP}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l140 lab=VDD}
T {local driver of the MSP gate, so that the shared IDLE line carries only small gates} 840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MIDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l141 lab=IDLEP}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l142 lab=IDLEB}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l144 lab=VSS}
T {local driver of the MSP gate, 2 um so that SP rises with SN on waking} 1240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CREF model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l145 lab=REF}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l146 lab=VSS}
T {reference-line load, so that REF and BL settle alike} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CWB model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l147 lab=BL}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l148 lab=VSS}
T {n-well of MPB and MHP on BL} 440 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=CWR model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l149 lab=REF}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l150 lab=VSS}
T {n-well of MPR and MHPR on REF} 840 1780 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=REF}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=SEN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=EQ}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=IDLE}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VSS}
