v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum, a stronger pull-up costs write margin at sf_cold (0.30 um gave 95 mV)} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MPD l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 lab=QB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l10 lab=VSS}
T {r = 6.1, read margin at fs_hot with every line restored to VBL before the wordlines rise} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPUB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
T {minimum, a stronger pull-up costs write margin at sf_cold (0.30 um gave 95 mV)} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MPDB l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l20 lab=Q}
C {devices/lab_pin.sym} 320 180 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l22 lab=VSS}
T {r = 6.1, read margin at fs_hot with every line restored to VBL before the wordlines rise} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MAA l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l25 lab=BLA}
C {devices/lab_pin.sym} -20 350 0 0 {name=l26 lab=WLA}
C {devices/lab_pin.sym} 20 380 0 0 {name=l27 lab=Q}
C {devices/lab_pin.sym} 20 350 0 0 {name=l28 lab=VSS}
T {0.18u: at 0.15 um the narrow-width threshold lets a stored 1 feed more current into a line at VBL, which cost about 17 mV of read margin at fs_hot} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MAAB l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l31 lab=BLAB}
C {devices/lab_pin.sym} 280 350 0 0 {name=l32 lab=WLA}
C {devices/lab_pin.sym} 320 380 0 0 {name=l33 lab=QB}
C {devices/lab_pin.sym} 320 350 0 0 {name=l34 lab=VSS}
T {0.18u: at 0.15 um the narrow-width threshold lets a stored 1 feed more current into a line at VBL, which cost about 17 mV of read margin at fs_hot} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRB l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 lab=RBLB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=WLB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l39 lab=Q}
C {devices/lab_pin.sym} 20 500 0 0 {name=l40 lab=VSS}
T {as port A, one of the two readers on Q} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MRC l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l43 lab=RBLC}
C {devices/lab_pin.sym} 280 500 0 0 {name=l44 lab=WLC}
C {devices/lab_pin.sym} 320 530 0 0 {name=l45 lab=QB}
C {devices/lab_pin.sym} 320 500 0 0 {name=l46 lab=VSS}
T {as port A, one of the two readers on QB} 340 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=BLA}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=BLAB}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=RBLB}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=RBLC}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=WLA}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=WLB}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=WLC}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=VSS}
