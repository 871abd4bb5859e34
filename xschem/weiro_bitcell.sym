v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 80 -50 100 -50 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
L 7 80 50 100 50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=BLA dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=BLAB dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=RBLB dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=RBLC dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=WLA dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WLB dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=WLC dir=in}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
T {WLA} -75 -56 0 0 0.2 0.2 {}
T {WLB} -75 -36 0 0 0.2 0.2 {}
T {WLC} -75 -16 0 0 0.2 0.2 {}
T {BLA} 75 -56 0 1 0.2 0.2 {}
T {BLAB} 75 -36 0 1 0.2 0.2 {}
T {RBLB} 75 -16 0 1 0.2 0.2 {}
T {RBLC} 75 4 0 1 0.2 0.2 {}
T {VDD} 75 24 0 1 0.2 0.2 {}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.25 0.25 {hcenter=true}
