v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -610 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -580 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -550 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 -520 0 0 {name=p7 lab=AUXP}
C {devices/ipin.sym} -300 -490 0 0 {name=p8 lab=AUXN}
C {devices/ipin.sym} -300 -460 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} -300 -430 0 0 {name=p10 lab=VBP}
C {devices/ipin.sym} -300 -400 0 0 {name=p11 lab=VBNC}
C {devices/ipin.sym} -300 -370 0 0 {name=p12 lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=M6
W=tcleval($::ota_source_w)
L=tcleval($::ota_source_l)
nf=1
mult=tcleval($::ota_source_units)
model=pfet_01v8
spiceprefix=X
}
N 80 -640 60 -640 {}
C {devices/lab_pin.sym} 60 -640 0 0 {name=l1 sig_type=std_logic lab=VBP}
N 120 -640 140 -640 {}
C {devices/lab_pin.sym} 140 -640 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=M17
W=tcleval($::ota_pcascode_w)
L=tcleval($::ota_pcascode_l)
nf=1
mult=tcleval($::ota_pcascode_units)
model=pfet_01v8
spiceprefix=X
}
N 80 -540 60 -540 {}
C {devices/lab_pin.sym} 60 -540 0 0 {name=l3 sig_type=std_logic lab=VBPC}
N 120 -540 140 -540 {}
C {devices/lab_pin.sym} 140 -540 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M15
W=tcleval($::ota_ncascode_w)
L=tcleval($::ota_ncascode_l)
nf=1
mult=tcleval($::ota_ncascode_units)
model=nfet_01v8
spiceprefix=X
}
N 80 -400 60 -400 {}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l5 sig_type=std_logic lab=VBNC}
N 120 -400 140 -400 {}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M5
W=tcleval($::ota_mirror_w)
L=tcleval($::ota_mirror_l)
nf=1
mult=tcleval($::ota_mirror_units)
model=nfet_01v8
spiceprefix=X
}
N 80 -280 60 -280 {}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l7 sig_type=std_logic lab=D1}
N 120 -280 140 -280 {}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M13
W=tcleval($::ota_aux_w)
L=tcleval($::ota_aux_l)
nf=1
mult=tcleval($::ota_aux_units)
model=nfet_01v8
spiceprefix=X
}
N 80 -160 60 -160 {}
C {devices/lab_pin.sym} 60 -160 0 0 {name=l9 sig_type=std_logic lab=AUXP}
N 120 -160 140 -160 {}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 120 -670 120 -720 {}
N 120 -610 120 -590 {}
N 120 -590 120 -570 {}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l11 sig_type=std_logic lab=W1}
N 120 -510 120 -470 {}
N 120 -470 120 -430 {}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l12 sig_type=std_logic lab=OUTP}
N 120 -370 120 -340 {}
N 120 -340 120 -310 {}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l13 sig_type=std_logic lab=Y1}
N 120 -250 120 -220 {}
N 120 -220 120 -190 {}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l14 sig_type=std_logic lab=Z1}
N 120 -130 120 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 0 {name=M1
W=tcleval($::ota_pair_w)
L=tcleval($::ota_pair_l)
nf=1
mult=tcleval($::ota_pair_units)
model=pfet_01v8
spiceprefix=X
}
N 380 -520 360 -520 {}
C {devices/lab_pin.sym} 360 -520 0 0 {name=l15 sig_type=std_logic lab=INP}
N 420 -520 440 -520 {}
C {devices/lab_pin.sym} 440 -520 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=M3
W=tcleval($::ota_diode_w)
L=tcleval($::ota_diode_l)
nf=1
mult=tcleval($::ota_diode_units)
model=nfet_01v8
spiceprefix=X
}
N 420 -360 440 -360 {}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M11
W=tcleval($::ota_degeneration_w)
L=tcleval($::ota_degeneration_l)
nf=1
mult=tcleval($::ota_degeneration_units)
model=nfet_01v8
spiceprefix=X
}
N 380 -260 360 -260 {}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l18 sig_type=std_logic lab=VREF}
N 420 -260 440 -260 {}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 420 -490 420 -440 {}
N 420 -440 420 -390 {}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l20 sig_type=std_logic lab=D1}
N 380 -360 380 -440 {}
N 380 -440 420 -440 {}
N 420 -330 420 -310 {}
N 420 -310 420 -290 {}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l21 sig_type=std_logic lab=X1}
N 420 -230 420 0 {}
N 420 -550 420 -580 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 1 {name=M7
W=tcleval($::ota_source_w)
L=tcleval($::ota_source_l)
nf=1
mult=tcleval($::ota_source_units)
model=pfet_01v8
spiceprefix=X
}
N 1020 -640 1040 -640 {}
C {devices/lab_pin.sym} 1040 -640 0 1 {name=l22 sig_type=std_logic lab=VBP}
N 980 -640 960 -640 {}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -540 0 1 {name=M18
W=tcleval($::ota_pcascode_w)
L=tcleval($::ota_pcascode_l)
nf=1
mult=tcleval($::ota_pcascode_units)
model=pfet_01v8
spiceprefix=X
}
N 1020 -540 1040 -540 {}
C {devices/lab_pin.sym} 1040 -540 0 1 {name=l24 sig_type=std_logic lab=VBPC}
N 980 -540 960 -540 {}
C {devices/lab_pin.sym} 960 -540 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 1 {name=M16
W=tcleval($::ota_ncascode_w)
L=tcleval($::ota_ncascode_l)
nf=1
mult=tcleval($::ota_ncascode_units)
model=nfet_01v8
spiceprefix=X
}
N 1020 -400 1040 -400 {}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l26 sig_type=std_logic lab=VBNC}
N 980 -400 960 -400 {}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 1 {name=M8
W=tcleval($::ota_mirror_w)
L=tcleval($::ota_mirror_l)
nf=1
mult=tcleval($::ota_mirror_units)
model=nfet_01v8
spiceprefix=X
}
N 1020 -280 1040 -280 {}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l28 sig_type=std_logic lab=D2}
N 980 -280 960 -280 {}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 1 {name=M14
W=tcleval($::ota_aux_w)
L=tcleval($::ota_aux_l)
nf=1
mult=tcleval($::ota_aux_units)
model=nfet_01v8
spiceprefix=X
}
N 1020 -160 1040 -160 {}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l30 sig_type=std_logic lab=AUXN}
N 980 -160 960 -160 {}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 980 -670 980 -720 {}
N 980 -610 980 -590 {}
N 980 -590 980 -570 {}
C {devices/lab_pin.sym} 980 -590 0 0 {name=l32 sig_type=std_logic lab=W2}
N 980 -510 980 -470 {}
N 980 -470 980 -430 {}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l33 sig_type=std_logic lab=OUTN}
N 980 -370 980 -340 {}
N 980 -340 980 -310 {}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l34 sig_type=std_logic lab=Y2}
N 980 -250 980 -220 {}
N 980 -220 980 -190 {}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l35 sig_type=std_logic lab=Z2}
N 980 -130 980 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 1 {name=M2
W=tcleval($::ota_pair_w)
L=tcleval($::ota_pair_l)
nf=1
mult=tcleval($::ota_pair_units)
model=pfet_01v8
spiceprefix=X
}
N 720 -520 740 -520 {}
C {devices/lab_pin.sym} 740 -520 0 1 {name=l36 sig_type=std_logic lab=INN}
N 680 -520 660 -520 {}
C {devices/lab_pin.sym} 660 -520 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 1 {name=M4
W=tcleval($::ota_diode_w)
L=tcleval($::ota_diode_l)
nf=1
mult=tcleval($::ota_diode_units)
model=nfet_01v8
spiceprefix=X
}
N 680 -360 660 -360 {}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 1 {name=M12
W=tcleval($::ota_degeneration_w)
L=tcleval($::ota_degeneration_l)
nf=1
mult=tcleval($::ota_degeneration_units)
model=nfet_01v8
spiceprefix=X
}
N 720 -260 740 -260 {}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l39 sig_type=std_logic lab=VREF}
N 680 -260 660 -260 {}
C {devices/lab_pin.sym} 660 -260 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 680 -490 680 -440 {}
N 680 -440 680 -390 {}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l41 sig_type=std_logic lab=D2}
N 720 -360 720 -440 {}
N 720 -440 680 -440 {}
N 680 -330 680 -310 {}
N 680 -310 680 -290 {}
C {devices/lab_pin.sym} 680 -310 0 0 {name=l42 sig_type=std_logic lab=X2}
N 680 -230 680 0 {}
N 680 -550 680 -580 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -640 0 0 {name=M9
W=tcleval($::ota_tail_w)
L=tcleval($::ota_tail_l)
nf=1
mult=tcleval($::ota_tail_units)
model=pfet_01v8
spiceprefix=X
}
N 530 -640 510 -640 {}
C {devices/lab_pin.sym} 510 -640 0 0 {name=l43 sig_type=std_logic lab=VBP}
N 570 -640 590 -640 {}
C {devices/lab_pin.sym} 590 -640 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 570 -670 570 -720 {}
N 570 -610 570 -580 {}
N 420 -580 570 -580 {}
N 570 -580 680 -580 {}
C {devices/lab_pin.sym} 570 -580 0 1 {name=l45 sig_type=std_logic lab=TAIL}
N 40 -720 120 -720 {}
N 120 -720 570 -720 {}
N 570 -720 980 -720 {}
N 980 -720 1060 -720 {}
C {devices/lab_pin.sym} 40 -720 0 0 {name=l46 sig_type=std_logic lab=VDD}
N 40 0 120 0 {}
N 120 0 420 0 {}
N 420 0 680 0 {}
N 680 0 980 0 {}
N 980 0 1060 0 {}
C {devices/lab_pin.sym} 40 0 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {W, L and unit counts come from the sizes file through tcleval (ota_GROUP_w, _l, _units).} -300 -880 0 0 0.4 0.4 {}
T {M11 to M14 are triode degeneration, and M13 and M14 form the auxiliary pair.} -300 -840 0 0 0.4 0.4 {}
