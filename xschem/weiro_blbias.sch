v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {enable inverter} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {enable inverter} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=RT}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {reference switch} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RREF w=0.5u l=52u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=RT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=NB}
T {sets the reference current for replicas and amplifiers, about 8 uA at tt. 52 um rather than 40 um saves about 0.08 mA of supply at tt} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNBD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=NB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 lab=VSS}
T {reference diode} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNBO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l19 lab=NB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l20 lab=ENB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l22 lab=VSS}
T {holds the mirrors off} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNPB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 lab=VSS}
T {feeds the PMOS reference} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPBD l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l28 lab=PB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l30 lab=VDD}
T {PMOS reference diode} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=EN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l34 lab=VDD}
T {holds the mirrors off} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNSK l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l35 lab=SN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l38 lab=VSS}
T {replica current sink} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNRP l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l39 lab=RDN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l40 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 0 {name=l41 lab=SN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l42 lab=VSS}
T {replica of the sense common-gate NMOS, drain on a copy of the amplifier's load diode} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPSC l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l44 lab=PB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l45 lab=SP}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l46 lab=VDD}
T {replica current source} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPRP l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 lab=SP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=VBP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=RDP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=SP}
T {replica of the sense common-gate PMOS, own n-well, drain on a copy of the amplifier's NMOS diode} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MTN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l51 lab=TN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=NB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l54 lab=VSS}
T {VBN amplifier tail, 1x the reference, keeps the pair in weak inversion} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MAN1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l55 lab=AP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 lab=VBL}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 lab=TN}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 lab=VSS}
T {VBN amplifier pair, weak inversion for the low input level} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MAN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l59 lab=VBNA}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=SN}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 lab=TN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l62 lab=VSS}
T {VBN amplifier pair} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MMP1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 lab=HP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 lab=AP}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 lab=AP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 lab=VDD}
T {VBN amplifier load, wide for a low VSG so AP sits near VBNA and the systematic offset stays small, source on the header} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MMP2 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l67 lab=HP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l68 lab=AP}
C {devices/lab_pin.sym} 420 830 0 0 {name=l69 lab=VBNA}
C {devices/lab_pin.sym} 420 800 0 0 {name=l70 lab=VDD}
T {VBN amplifier load, saturated within 80 mV of VDD at ss_cold} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MTP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l72 lab=PB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l73 lab=TP}
C {devices/lab_pin.sym} 820 800 0 0 {name=l74 lab=VDD}
T {VBP amplifier tail, 2x the reference for the slew from VDD} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MAP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l75 lab=TP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l76 lab=VBL}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l77 lab=AN}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l78 lab=TP}
T {VBP amplifier pair, own n-well} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MAP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 lab=TP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l80 lab=SP}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l81 lab=VBPA}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l82 lab=TP}
T {VBP amplifier pair} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MMN1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l83 lab=AN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l84 lab=AN}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l85 lab=FN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l86 lab=VSS}
T {VBP amplifier load, 20/2 so AN does not fall to a few tens of mV at ff_hot, source on the foot} 440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MMN2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l87 lab=VBPA}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l88 lab=AN}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l89 lab=FN}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l90 lab=VSS}
T {VBP amplifier load, lets VBP reach near VSS} 840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RZN w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l91 lab=VBNA}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l92 lab=VBN}
T {isolates the amplifier from the line load} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RZP w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l93 lab=VBPA}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l94 lab=VBP}
T {isolates the amplifier from the line load} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MCN l=5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l96 lab=VBN}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l98 lab=VSS}
T {VBN decoupling, MOS capacitor} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MCP l=5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l102 lab=VDD}
T {VBP decoupling, MOS capacitor to VDD} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNOF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l103 lab=VBN}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l104 lab=ENB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l106 lab=VSS}
T {VBN to VSS in standby} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPOF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l108 lab=EN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l109 lab=VBP}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l110 lab=VDD}
T {VBP to VDD in standby} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MDS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l111 lab=DB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l112 lab=EN}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l114 lab=VSS}
T {divider switch at the foot, so the divider draws nothing while VBL is parked at VDD; wide for a small drop} 440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RD1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l116 lab=VBL}
T {VBL divider, a little above VDD/2 to share the stack headroom at ss_cold, long for 3.6 uA} 840 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RD2 w=0.5u l=82u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l117 lab=VBL}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l118 lab=DB}
T {VBL divider} 1240 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MANOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l120 lab=EN}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l121 lab=AN}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l122 lab=VDD}
T {AN to VDD in standby with the foot off, so MMN2 is off and neither load has a drain voltage} 840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MAPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l123 lab=AP}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l124 lab=ENB}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l126 lab=VSS}
T {AP to VSS in standby with the loads' header off, so no load device has a drain voltage} 1240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MBNC l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l127 lab=HP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l128 lab=AP}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l129 lab=XN}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l130 lab=VDD}
T {VBN boost sensor, a quarter of the load on the VBL side} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MBNK l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l131 lab=XN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l132 lab=NB}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l134 lab=VSS}
T {VBN boost threshold, 3/16 of the reference, so the boost runs while the VBL side carries over 3/4 of the tail} 440 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MBNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l135 lab=XN}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l136 lab=ENB}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l138 lab=VSS}
T {VBN boost off in standby} 840 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MBNIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l140 lab=XN}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l141 lab=GN}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l142 lab=VDD}
T {VBN boost inverter, minimum size} 1240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MBNIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l143 lab=GN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l144 lab=XN}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l146 lab=VSS}
T {VBN boost inverter, minimum size} 40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MBNI l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l148 lab=PB}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l149 lab=BN1}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l150 lab=VDD}
T {VBN boost source, 12x the reference, recharges the 35 pF macro reservoir within the startup limit} 440 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MBNS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l151 lab=BN1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l152 lab=GN}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l153 lab=VBN}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l154 lab=VDD}
T {VBN boost switch, wide for a small drop with VBN near VDD} 840 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MBP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l155 lab=TP}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l156 lab=VBL}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l157 lab=XQ}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l158 lab=TP}
T {VBP boost sensor, one pair finger on the VBL side, a ratio because the VBP tail is in triode at ss_cold} 1240 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MBP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l159 lab=TP}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l160 lab=SP}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l161 lab=XP}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l162 lab=TP}
T {VBP boost sensor, one pair finger on the SP side} 40 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MBPD l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l163 lab=XQ}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l164 lab=XQ}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l166 lab=VSS}
T {VBP boost sensor diode} 440 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MBPM l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l167 lab=XP}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l168 lab=XQ}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l170 lab=VSS}
T {VBP boost threshold, a 1/3 mirror, so the boost runs while the VBL side carries over 3/4 of the tail} 840 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MBPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l172 lab=EN}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l173 lab=XP}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l174 lab=VDD}
T {VBP boost sensor parked high in standby, so MBPS is off and the wide sink MBPI sees no drain voltage} 1240 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MBPIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l176 lab=XP}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l177 lab=GP}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l178 lab=VDD}
T {VBP boost inverter, minimum size} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MBPIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l179 lab=GP}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l180 lab=XP}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l182 lab=VSS}
T {VBP boost inverter, minimum size} 440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MBPI l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l183 lab=BP1}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l184 lab=NB}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l186 lab=VSS}
T {VBP boost sink, 12x the reference} 840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MBPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l187 lab=VBP}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l188 lab=GP}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l189 lab=BP1}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l190 lab=VSS}
T {VBP boost switch, half the VBN switch because NMOS conducts better near VSS} 1240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MRDN l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l191 lab=HP}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l192 lab=RDN}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l193 lab=RDN}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l194 lab=VDD}
T {drain level of MNRP at the amplifier's DN, copy of MLPR, so that DIBL does not move the held lines off VBL} 40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MRDP l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l195 lab=RDP}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l196 lab=RDP}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l198 lab=VSS}
T {drain level of MPRP at the amplifier's DP, copy of MLNR} 440 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MTPOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l200 lab=EN}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l201 lab=TP}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l202 lab=VDD}
T {ties the VBP pair's n-well to VDD in standby, VBPA sits at VDD there and forward-biased a floating well} 40 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MSPOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l204 lab=EN}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l205 lab=SP}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l206 lab=VDD}
T {VBP replica node and n-well to VDD in standby} 440 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MTNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l207 lab=TN}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l208 lab=ENB}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l210 lab=VSS}
T {VBN tail node to VSS in standby, so the long VBN pair devices see no drain voltage} 840 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MSNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l211 lab=SN}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l212 lab=ENB}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l214 lab=VSS}
T {VBN replica node to VSS in standby} 1240 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MRDNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l215 lab=RDN}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l216 lab=ENB}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l218 lab=VSS}
T {replica drain diode node to VSS in standby, its diode is on the header} 40 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MRDPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l219 lab=RDP}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l220 lab=ENB}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l222 lab=VSS}
T {replica drain diode node to VSS in standby} 440 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MXQOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l223 lab=XQ}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l224 lab=ENB}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l226 lab=VSS}
T {VBP boost sensor diode node to VSS in standby} 840 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MBNOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l228 lab=EN}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l229 lab=BN1}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l230 lab=VDD}
T {VBN boost source drain to VDD in standby, it floats between two off devices otherwise} 1240 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MBPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l231 lab=BP1}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l232 lab=ENB}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l234 lab=VSS}
T {VBP boost sink drain to VSS in standby, it floats between two off devices otherwise} 40 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MHDR l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l236 lab=ENB}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l237 lab=HP}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l238 lab=VDD}
T {header of the VBN loads, replica drain diode and boost sensor, off in standby so that their long NMOS partners sit at VSS on both sides; wide for about 4 mV of drop} 440 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MHPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l239 lab=HP}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l240 lab=ENB}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l242 lab=VSS}
T {header node to VSS in standby} 840 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MFT l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l243 lab=FN}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l244 lab=EN}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l246 lab=VSS}
T {foot of the VBP loads, off in standby so that MMN2 does not hold VDD from VBP across its long channel; wide for about 2 mV of drop} 1240 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MFNOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l248 lab=EN}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l249 lab=FN}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l250 lab=VDD}
T {foot node to VDD in standby} 40 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MVBLOF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l252 lab=EN}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l253 lab=VBL}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l254 lab=VDD}
T {VBL to VDD in standby; through RD1 alone it took over 300 ns and sagged 12 mV on the pairs' gate leakage at ff_hot} 440 3380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
