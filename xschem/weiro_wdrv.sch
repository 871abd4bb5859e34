v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=DB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {data complement, drives one gate} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {minimum, one gate of load} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNWA l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=BLA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=WEN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=XA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {WEN next to the bitline, D settles first} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNDA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=XA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {2u with a 4u WEN device. Writing a 0 at sf_cold must outrun the idle sense amplifier, whose output clamp feeds BLA for the first nanosecond} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNWB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l17 lab=BLAB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l18 lab=WEN}
C {devices/lab_pin.sym} 20 180 0 0 {name=l19 lab=XB}
C {devices/lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
T {mirror of the BLA stack} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNDB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 lab=XB}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=VSS}
T {as MNDA} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MNH l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 150 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 820 180 0 0 {name=l27 lab=H}
C {devices/lab_pin.sym} 820 150 0 0 {name=l28 lab=VSS}
T {hold pair, long and narrow like the sense amplifier's hold, well under 1 uA at VBL} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MPH l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29 lab=H}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 lab=H}
T {own n-well on its source for gate headroom} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=H}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=RDA}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=BLAB}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=H}
T {floats BLAB while RDA is high, carries only the hold current} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=EQ}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 lab=EQB}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=VDD}
T {EQ complement for the VDD-side switch} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=EQB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=EQ}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {minimum, one gate of load} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPE l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=EQB}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 lab=DNS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=VDD}
T {PMOS switch to the NMOS follower's diode. An NMOS switch here left the follower in triode and the line 50 mV low} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNR l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49 lab=DN}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 20 480 0 0 {name=l51 lab=BLAB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l52 lab=VSS}
T {BLAB's restore pair, half the bias replica, because BLAB is not read} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPR l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l53 lab=BLAB}
C {devices/lab_pin.sym} 380 450 0 0 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 420 480 0 0 {name=l55 lab=DP}
C {devices/lab_pin.sym} 420 450 0 0 {name=l56 lab=BLAB}
T {same as the PMOS replica, own n-well on BLAB} 440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MNF l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l57 lab=DPS}
C {devices/lab_pin.sym} 780 450 0 0 {name=l58 lab=EQ}
C {devices/lab_pin.sym} 820 480 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l60 lab=VSS}
T {4u, switches the PMOS follower's diode to VSS} 840 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MNRA l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l61 lab=DNA}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l63 lab=BLA}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l64 lab=VSS}
T {BLA's own restore pair, a copy of the bias replica with its own diodes, full size because BLA is read and must settle in the write tail. A tie to BLAB was too weak at ss_cold and shared BLAB's read discharge with BLA, and shared drains joined BLA to BLAB in a write} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=MPRA l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l73 lab=BLA}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l75 lab=DPA}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l76 lab=BLA}
T {as MPR, own n-well on BLA} 1640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MDN l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l65 lab=DNS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l66 lab=DN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l67 lab=DN}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l68 lab=VDD}
T {half the amplifier's load diode at half its current, so the NMOS follower's drain sits at the amplifier's DN and the pair rests at VBL like the bias replica} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MDP l=1.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l69 lab=DP}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l70 lab=DP}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l71 lab=DPS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l72 lab=VSS}
T {half the amplifier's NMOS diode, for the PMOS follower} 440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MDNA l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l77 lab=DNS}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l78 lab=DNA}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l79 lab=DNA}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l80 lab=VDD}
T {diode of BLA's NMOS follower, a copy of the amplifier's load diode} 840 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MDPA l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l81 lab=DPA}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l82 lab=DPA}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l83 lab=DPS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l84 lab=VSS}
T {diode of BLA's PMOS follower, a copy of the amplifier's NMOS diode} 1240 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l85 lab=BLA}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l86 lab=VSS}
T {n-well of MPRA on BLA, about 4.7 x 4.6 um with its tap: 22 um2 at 0.07 fF/um2 and 18.6 um of edge at 0.47 fF/um, the kit's n-well to substrate figures at zero bias} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1600 0 0 {name=CWB model=cparasitic C=9f spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l87 lab=BLAB}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l88 lab=VSS}
T {n-well of MPR on BLAB, about 3.4 x 4.6 um, estimated as CWA} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=CWH model=cparasitic C=7f spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l89 lab=H}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l90 lab=VSS}
T {shared n-well of MPH and MPX on H, about 3 x 3.5 um, estimated as CWA} 840 1580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=BLA}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=BLAB}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=WEN}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=RDA}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=EQ}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=VSS}
