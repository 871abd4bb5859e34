v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -100 -30 -80 -30 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=VBN dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=VBP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
T {EN} -75 -36 0 0 0.2 0.2 {}
T {VBN} 75 -36 0 1 0.2 0.2 {}
T {VBP} 75 -16 0 1 0.2 0.2 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.25 0.25 {hcenter=true}
