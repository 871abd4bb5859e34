v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DWL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=A1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {access-type pair in series, minimum like the cell's, so the current tracks its narrow short devices} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MDA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=A1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=DWL}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=MID}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MDD l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=MID}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {pull-down-type, gate at VDD, length sets the current to about (I0 - I1)/2 at two readers} 40 280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=DWL}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
