v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=REF dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DWL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {DWL} -75 -26 0 0 0.2 0.2 {}
T {REF} 75 -26 0 1 0.2 0.2 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}
