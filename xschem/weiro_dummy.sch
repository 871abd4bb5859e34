v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDA1 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {stack of nine access-type devices, gate at VDD, three 0.15 um fingers each: cell-width devices for tracking, 27 fingers hold its sigma near 0.4 uA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MDA2 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=S1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=S2}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MDA3 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=S2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=S3}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MDA4 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=S3}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 0 {name=l15 lab=S4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDA5 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=S4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=S5}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MDA6 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 0 {name=l21 lab=S5}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l23 lab=S6}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MDA7 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l25 lab=S6}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=S7}
C {devices/lab_pin.sym} 20 900 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MDA8 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MDA1} 40 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l29 lab=S7}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l31 lab=S8}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MDA9 l=0.13u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l33 lab=S8}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l35 lab=S9}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l36 lab=VSS}
T {lowest stack device at minimum length like the rest. At 0.17 um the dummy sat 3.8 % above (I0 - I1)/2 at tt and 5.8 % below at ss_cold, and the 3-sigma offset at ss_cold was the worst of all corners} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MDS l=0.13u w=0.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l37 lab=S9}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l38 lab=DWL}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l40 lab=VSS}
T {DWL switch at the bottom, deep in triode so its own mismatch hardly counts, two 0.18 um fingers, the gate load of one port-A cell on DWL} 40 1330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=DWL}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
