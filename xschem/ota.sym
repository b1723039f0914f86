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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=AUXP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=AUXN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VTRI dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBNC dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBPC dir=in}
T {VDD} -12 -116 0 0 0.2 0.2 {}
T {VSS} -12 102 0 0 0.2 0.2 {}
T {INP} -75 -86 0 0 0.2 0.2 {}
T {INN} -75 -66 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {AUXP} -75 -26 0 0 0.2 0.2 {}
T {AUXN} -75 -6 0 0 0.2 0.2 {}
T {VTRI} -75 34 0 0 0.2 0.2 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
T {VBNC} -75 74 0 0 0.2 0.2 {}
T {VBPC} -75 94 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
