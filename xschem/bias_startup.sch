v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -1320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 0 0 1 {name=p2 lab=VSS}
N -60 -1320 460 -1320 {}
N -60 0 460 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -1240 0 0 {name=MU1
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -1320 100 -1270 {}
N 60 -1240 0 -1240 {}
N 100 -1240 200 -1240 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -1160 0 0 {name=MU2
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -1210 100 -1190 {}
C {devices/lab_wire.sym} 100 -1200 0 0 {name=lu1 sig_type=std_logic lab=PU1}
N 60 -1160 0 -1160 {}
N 100 -1160 200 -1160 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -1080 0 0 {name=MU3
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -1130 100 -1110 {}
C {devices/lab_wire.sym} 100 -1120 0 0 {name=lu2 sig_type=std_logic lab=PU2}
N 60 -1080 0 -1080 {}
N 100 -1080 200 -1080 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -1000 0 0 {name=MU4
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -1050 100 -1030 {}
C {devices/lab_wire.sym} 100 -1040 0 0 {name=lu3 sig_type=std_logic lab=PU3}
N 60 -1000 0 -1000 {}
N 100 -1000 200 -1000 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -920 0 0 {name=MU5
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -970 100 -950 {}
C {devices/lab_wire.sym} 100 -960 0 0 {name=lu4 sig_type=std_logic lab=PU4}
N 60 -920 0 -920 {}
N 100 -920 200 -920 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -840 0 0 {name=MU6
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -890 100 -870 {}
C {devices/lab_wire.sym} 100 -880 0 0 {name=lu5 sig_type=std_logic lab=PU5}
N 60 -840 0 -840 {}
N 100 -840 200 -840 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -760 0 0 {name=MU7
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -810 100 -790 {}
C {devices/lab_wire.sym} 100 -800 0 0 {name=lu6 sig_type=std_logic lab=PU6}
N 60 -760 0 -760 {}
N 100 -760 200 -760 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -680 0 0 {name=MU8
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -730 100 -710 {}
C {devices/lab_wire.sym} 100 -720 0 0 {name=lu7 sig_type=std_logic lab=PU7}
N 60 -680 0 -680 {}
N 100 -680 200 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -600 0 0 {name=MU9
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -650 100 -630 {}
C {devices/lab_wire.sym} 100 -640 0 0 {name=lu8 sig_type=std_logic lab=PU8}
N 60 -600 0 -600 {}
N 100 -600 200 -600 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -520 0 0 {name=MU10
W=tcleval($::bias_pullup_w)
L=tcleval($::bias_pullup_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 100 -570 100 -550 {}
C {devices/lab_wire.sym} 100 -560 0 0 {name=lu9 sig_type=std_logic lab=PU9}
N 60 -520 0 -520 {}
N 100 -520 200 -520 {}
N 0 -1240 0 -1160 {}
N 200 -1240 200 -1160 {}
N 0 -1160 0 -1080 {}
N 200 -1160 200 -1080 {}
N 0 -1080 0 -1000 {}
N 200 -1080 200 -1000 {}
N 0 -1000 0 -920 {}
N 200 -1000 200 -920 {}
N 0 -920 0 -840 {}
N 200 -920 200 -840 {}
N 0 -840 0 -760 {}
N 200 -840 200 -760 {}
N 0 -760 0 -680 {}
N 200 -760 200 -680 {}
N 0 -680 0 -600 {}
N 200 -680 200 -600 {}
N 0 -600 0 -520 {}
N 200 -600 200 -520 {}
N 0 -520 0 0 {}
N 200 -1240 200 -1320 {}
N 100 -490 100 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 1 {name=MS
W=tcleval($::bias_sense_w)
L=tcleval($::bias_sense_l)
nf=1
mult=tcleval($::bias_sense_units)
model=nfet_01v8
spiceprefix=X
}
N 100 -300 100 -130 {}
N 100 -70 100 0 {}
N 100 -100 100 -70 {}
N 140 -100 180 -100 {}
C {devices/ipin.sym} 180 -100 0 1 {name=p3 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 280 -300 0 0 {name=MI
W=tcleval($::bias_injector_w)
L=tcleval($::bias_injector_l)
nf=1
mult=tcleval($::bias_injector_units)
model=nfet_01v8
spiceprefix=X
}
N 100 -300 260 -300 {}
C {devices/lab_wire.sym} 160 -300 0 0 {name=l7 sig_type=std_logic lab=SU}
N 300 -270 300 0 {}
N 300 -300 300 -270 {}
N 300 -330 300 -380 {}
N 300 -380 460 -380 {}
C {devices/iopin.sym} 460 -380 0 0 {name=p4 lab=VBP}
T {While the reference is off, the pull-up holds SU high and MI pulls VBP down.
Once it runs, MS sinks more than the pull-up gives, SU falls and MI lets go.} -60 -1480 0 0 0.4 0.4 {}
T {The pull-up is a stack of 10 units of the sizes' length, because pfet_01v8
has no model for one 0.42 um device of the whole length.} -60 -1420 0 0 0.3 0.3 {}
