v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=WL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SELN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {WL rise under 0.2 ns at ss_cold into 32 access gates and 11 fF} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=WL}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=SELN}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {half the PMOS, the fall ends the phase and is not timed} 40 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=SELN}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
