v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=BL dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=REF dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EQ dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=IDLE dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {SEN} -75 -46 0 0 0.2 0.2 {}
T {EQ} -75 -26 0 0 0.2 0.2 {}
T {IDLE} -75 -6 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {VBP} -75 34 0 0 0.2 0.2 {}
T {BL} 75 -46 0 1 0.2 0.2 {}
T {REF} 75 -26 0 1 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -90 0 0 0.25 0.25 {hcenter=true}
