v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 -720 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 0 0 1 {name=p2 lab=VSS}
N -20 -720 1200 -720 {}
N -20 0 1200 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -640 0 0 {name=M6
W=tcleval($::ota_source_w)
L=tcleval($::ota_source_l)
nf=1
mult=tcleval($::ota_source_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 80 -540 0 0 {name=M17
W=tcleval($::ota_pcascode_w)
L=tcleval($::ota_pcascode_l)
nf=1
mult=tcleval($::ota_pcascode_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 80 -400 0 0 {name=M15
W=tcleval($::ota_ncascode_w)
L=tcleval($::ota_ncascode_l)
nf=1
mult=tcleval($::ota_ncascode_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 80 -280 0 0 {name=M5
W=tcleval($::ota_mirror_w)
L=tcleval($::ota_mirror_l)
nf=1
mult=tcleval($::ota_mirror_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 80 -160 0 0 {name=M13
W=tcleval($::ota_aux_w)
L=tcleval($::ota_aux_l)
nf=1
mult=tcleval($::ota_aux_units)
model=nfet_01v8
spiceprefix=X
}
N 100 -720 100 -670 {}
N 100 -640 100 -670 {}
N 100 -610 100 -570 {}
C {devices/lab_wire.sym} 100 -590 0 0 {name=l1 sig_type=std_logic lab=W1}
N 100 -510 100 -470 {}
N 100 -470 100 -430 {}
N 100 -370 100 -310 {}
C {devices/lab_wire.sym} 100 -340 0 0 {name=l2 sig_type=std_logic lab=Y1}
N 100 -250 100 -190 {}
C {devices/lab_wire.sym} 100 -220 0 0 {name=l3 sig_type=std_logic lab=Z1}
N 100 -130 100 0 {}
N 100 -160 100 -130 {}
N 100 -540 210 -540 {}
N 210 -540 210 -720 {}
N 100 -400 210 -400 {}
N 210 -400 210 -280 {}
N 210 -280 210 0 {}
N 100 -280 210 -280 {}
N 60 -640 -20 -640 {}
C {devices/ipin.sym} -20 -640 0 0 {name=p3 lab=VBP}
N 60 -540 -20 -540 {}
C {devices/ipin.sym} -20 -540 0 0 {name=p4 lab=VBPC}
N 60 -400 -20 -400 {}
C {devices/ipin.sym} -20 -400 0 0 {name=p5 lab=VBNC}
N 60 -160 -20 -160 {}
C {devices/ipin.sym} -20 -160 0 0 {name=p6 lab=AUXP}
N 100 -470 -20 -470 {}
C {devices/opin.sym} -20 -470 0 1 {name=p7 lab=OUTP}
N 60 -280 40 -280 {}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l4 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 360 -520 0 0 {name=M1
W=tcleval($::ota_pair_w)
L=tcleval($::ota_pair_l)
nf=1
mult=tcleval($::ota_pair_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -360 0 0 {name=M3
W=tcleval($::ota_diode_w)
L=tcleval($::ota_diode_l)
nf=1
mult=tcleval($::ota_diode_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -260 0 0 {name=M11
W=tcleval($::ota_degeneration_w)
L=tcleval($::ota_degeneration_l)
nf=1
mult=tcleval($::ota_degeneration_units)
model=nfet_01v8
spiceprefix=X
}
N 380 -580 380 -550 {}
N 380 -490 380 -440 {}
N 380 -440 380 -390 {}
N 340 -360 340 -440 {}
N 340 -440 380 -440 {}
C {devices/lab_wire.sym} 340 -440 0 0 {name=l5 sig_type=std_logic lab=D1}
N 380 -330 380 -290 {}
C {devices/lab_wire.sym} 380 -310 0 0 {name=l6 sig_type=std_logic lab=X1}
N 380 -230 380 0 {}
N 380 -260 380 -230 {}
N 380 -520 480 -520 {}
N 480 -520 480 -720 {}
N 380 -360 480 -360 {}
N 480 -360 480 0 {}
N 340 -520 300 -520 {}
C {devices/ipin.sym} 300 -520 0 0 {name=p8 lab=INP}
N 340 -260 300 -260 {}
C {devices/ipin.sym} 300 -260 0 0 {name=p9 lab=VTRI}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 1 {name=M7
W=tcleval($::ota_source_w)
L=tcleval($::ota_source_l)
nf=1
mult=tcleval($::ota_source_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -540 0 1 {name=M18
W=tcleval($::ota_pcascode_w)
L=tcleval($::ota_pcascode_l)
nf=1
mult=tcleval($::ota_pcascode_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 1 {name=M16
W=tcleval($::ota_ncascode_w)
L=tcleval($::ota_ncascode_l)
nf=1
mult=tcleval($::ota_ncascode_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 1 {name=M8
W=tcleval($::ota_mirror_w)
L=tcleval($::ota_mirror_l)
nf=1
mult=tcleval($::ota_mirror_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 1 {name=M14
W=tcleval($::ota_aux_w)
L=tcleval($::ota_aux_l)
nf=1
mult=tcleval($::ota_aux_units)
model=nfet_01v8
spiceprefix=X
}
N 1080 -720 1080 -670 {}
N 1080 -640 1080 -670 {}
N 1080 -610 1080 -570 {}
C {devices/lab_wire.sym} 1080 -590 0 1 {name=l7 sig_type=std_logic lab=W2}
N 1080 -510 1080 -470 {}
N 1080 -470 1080 -430 {}
N 1080 -370 1080 -310 {}
C {devices/lab_wire.sym} 1080 -340 0 1 {name=l8 sig_type=std_logic lab=Y2}
N 1080 -250 1080 -190 {}
C {devices/lab_wire.sym} 1080 -220 0 1 {name=l9 sig_type=std_logic lab=Z2}
N 1080 -130 1080 0 {}
N 1080 -160 1080 -130 {}
N 1080 -540 970 -540 {}
N 970 -540 970 -720 {}
N 1080 -400 970 -400 {}
N 970 -400 970 -280 {}
N 970 -280 970 0 {}
N 1080 -280 970 -280 {}
N 1120 -640 1140 -640 {}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l10 sig_type=std_logic lab=VBP}
N 1120 -540 1140 -540 {}
C {devices/lab_pin.sym} 1140 -540 0 1 {name=l11 sig_type=std_logic lab=VBPC}
N 1120 -400 1140 -400 {}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l12 sig_type=std_logic lab=VBNC}
N 1120 -280 1140 -280 {}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=l13 sig_type=std_logic lab=D2}
N 1120 -160 1200 -160 {}
C {devices/ipin.sym} 1200 -160 0 1 {name=p10 lab=AUXN}
N 1080 -470 1200 -470 {}
C {devices/opin.sym} 1200 -470 0 0 {name=p11 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 820 -520 0 1 {name=M2
W=tcleval($::ota_pair_w)
L=tcleval($::ota_pair_l)
nf=1
mult=tcleval($::ota_pair_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 1 {name=M4
W=tcleval($::ota_diode_w)
L=tcleval($::ota_diode_l)
nf=1
mult=tcleval($::ota_diode_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 1 {name=M12
W=tcleval($::ota_degeneration_w)
L=tcleval($::ota_degeneration_l)
nf=1
mult=tcleval($::ota_degeneration_units)
model=nfet_01v8
spiceprefix=X
}
N 800 -580 800 -550 {}
N 800 -490 800 -440 {}
N 800 -440 800 -390 {}
N 840 -360 840 -440 {}
N 840 -440 800 -440 {}
C {devices/lab_wire.sym} 840 -440 0 1 {name=l14 sig_type=std_logic lab=D2}
N 800 -330 800 -290 {}
C {devices/lab_wire.sym} 800 -310 0 1 {name=l15 sig_type=std_logic lab=X2}
N 800 -230 800 0 {}
N 800 -260 800 -230 {}
N 800 -520 700 -520 {}
N 700 -520 700 -720 {}
N 800 -360 700 -360 {}
N 700 -360 700 0 {}
N 840 -520 880 -520 {}
C {devices/ipin.sym} 880 -520 0 1 {name=p12 lab=INN}
N 840 -260 900 -260 {}
C {devices/lab_pin.sym} 900 -260 0 1 {name=l16 sig_type=std_logic lab=VTRI}
C {sky130_fd_pr/pfet_01v8.sym} 570 -640 0 0 {name=M9
W=tcleval($::ota_tail_w)
L=tcleval($::ota_tail_l)
nf=1
mult=tcleval($::ota_tail_units)
model=pfet_01v8
spiceprefix=X
}
N 590 -720 590 -670 {}
N 590 -640 590 -670 {}
N 590 -610 590 -580 {}
N 380 -580 590 -580 {}
N 590 -580 800 -580 {}
C {devices/lab_wire.sym} 400 -580 0 0 {name=l17 sig_type=std_logic lab=TAIL}
N 550 -640 540 -640 {}
C {devices/lab_pin.sym} 540 -640 0 0 {name=l18 sig_type=std_logic lab=VBP}
T {Unit W, L and counts come from the sizes file (ota_GROUP_w, _l, _units).} -20 -880 0 0 0.4 0.4 {}
T {M11 and M12 take VTRI from the bias block. M13 and M14 are the auxiliary pair,
driven from the outputs in phases 1 and 3 and held on C_H in phase 2.} -20 -840 0 0 0.4 0.4 {}
