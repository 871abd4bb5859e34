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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MLPR l=0.35u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=SP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=DNR}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=DNR}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {reference diode, low VSG keeps DN high enough for MNB at ss_cold, more width slows the read} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MLPB l=0.35u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {reference diode, long so that DP stays between the MPB and MLNB limits from ss_cold to ff_hot, no longer because DPR floats when idle} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MLNB l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=DPR}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=SN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {current-source load, copy of MLNR} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSP l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=SENB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=SP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {one source switch for both mirror halves, so its drop cancels, wide for DN headroom and a fast read start} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=SN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=SEN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
T {one source switch for both mirror halves} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=SP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=DN}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=VDD}
T {output pull-up, off with the mirror outside the read phase} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=DP}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=VSS}
T {output pull-down} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=DN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {clamp, feeds DN the cell current beyond the load once OUT is high, so BL stays put} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MEQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=EQ}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=BL}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
T {equalizes OUT to the restored bitline} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=IDLE}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
T {parks OUT at VSS only while the port is idle, so it takes no current from BL through MEQ and does not fight OUT in the read phase. 0.5 um to keep OUT low when a write pulls BL to VSS and MPO shares the charge of SP with OUT} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=EQB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=DN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDD}
T {restore, MNB becomes a follower from VDD} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=DP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=EQ}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {restore, MPB becomes a follower to VSS} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MHN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 420 830 0 0 {name=l71 lab=BL}
C {devices/lab_pin.sym} 420 800 0 0 {name=l72 lab=VSS}
T {bitline hold, long and narrow so that a BL pulled to VSS draws only about 6 uA} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MHP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l73 lab=BL}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 820 830 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=BL}
T {bitline hold, own n-well like MPB} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=SEN}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l79 lab=SENB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l80 lab=VDD}
T {enable inverter, 1 um so that MSP's 32 um gate switches within about 0.1 ns} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MIN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=SENB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=SEN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
T {enable inverter, 1 um so that MSP's 32 um gate switches within about 0.1 ns} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 lab=EQ}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l87 lab=EQB}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l88 lab=VDD}
T {restore inverter} 440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l89 lab=EQB}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l90 lab=EQ}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l92 lab=VSS}
T {restore inverter} 840 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=REF}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=SEN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=EQ}
C {devices/ipin.sym} -400 -210 0 0 {name=p10 lab=IDLE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=VSS}
