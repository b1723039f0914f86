v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
L 4 -100 20 -80 20 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -60 80 -60 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VBNC dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBPC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VREFI dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VTRI dir=out}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {VBP} -75 -26 0 0 0.2 0.2 {}
T {VBNC} 75 -66 0 1 0.2 0.2 {}
T {VBPC} 75 -26 0 1 0.2 0.2 {}
T {VREFI} 75 14 0 1 0.2 0.2 {}
T {VTRI} 75 54 0 1 0.2 0.2 {}
T {@symname} 10 -125 0 0 0.25 0.25 {}
T {@name} 10 -102 0 0 0.2 0.2 {}
