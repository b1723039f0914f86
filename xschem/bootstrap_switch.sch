v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 0 0 1 {name=p2 lab=VSS}
N -60 -1000 60 -1000 {}
N 60 -1000 260 -1000 {}
N 260 -1000 460 -1000 {}
N 460 -1000 660 -1000 {}
N 660 -1000 860 -1000 {}
N 860 -1000 1060 -1000 {}
N 1060 -1000 1260 -1000 {}
N 1260 -1000 1340 -1000 {}
N 1340 -1000 1560 -1000 {}
N 1560 -1000 2360 -1000 {}
N 2360 -1000 2760 -1000 {}
N -60 0 60 0 {}
N 60 0 260 0 {}
N 260 0 460 0 {}
N 460 0 660 0 {}
N 660 0 860 0 {}
N 860 0 1060 0 {}
N 1060 0 1260 0 {}
N 1260 0 1560 0 {}
N 1560 0 1680 0 {}
N 1680 0 1840 0 {}
N 1840 0 2180 0 {}
N 2180 0 2360 0 {}
N 2360 0 2520 0 {}
N 2520 0 2680 0 {}
N 2680 0 2760 0 {}
C {devices/iopin.sym} -60 -220 0 1 {name=p3 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=MPI
W=tcleval($::bootstrap_inverter_p_w)
L=tcleval($::bootstrap_inverter_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 40 -140 0 0 {name=MNI
W=tcleval($::bootstrap_inverter_n_w)
L=tcleval($::bootstrap_inverter_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 60 -1000 60 -330 {}
N 60 -330 60 -300 {}
N 60 -270 60 -220 {}
N 60 -220 60 -170 {}
N 60 -140 60 -110 {}
N 60 -110 60 0 {}
N 20 -300 20 -220 {}
N 20 -220 20 -140 {}
N -60 -220 20 -220 {}
C {devices/lab_wire.sym} 100 -220 0 0 {name=l1 sig_type=std_logic lab=CK1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=MPJ
W=tcleval($::bootstrap_inverter_p_w)
L=tcleval($::bootstrap_inverter_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -140 0 0 {name=MNJ
W=tcleval($::bootstrap_inverter_n_w)
L=tcleval($::bootstrap_inverter_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 260 -1000 260 -330 {}
N 260 -330 260 -300 {}
N 260 -270 260 -220 {}
N 260 -220 260 -170 {}
N 260 -140 260 -110 {}
N 260 -110 260 0 {}
N 220 -300 220 -220 {}
N 220 -220 220 -140 {}
N 60 -220 100 -220 {}
N 100 -220 220 -220 {}
C {devices/lab_wire.sym} 300 -220 0 0 {name=l2 sig_type=std_logic lab=CK2}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MPK
W=tcleval($::bootstrap_inverter_p_w)
L=tcleval($::bootstrap_inverter_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -140 0 0 {name=MNK
W=tcleval($::bootstrap_inverter_n_w)
L=tcleval($::bootstrap_inverter_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 -1000 460 -330 {}
N 460 -330 460 -300 {}
N 460 -270 460 -220 {}
N 460 -220 460 -170 {}
N 460 -140 460 -110 {}
N 460 -110 460 0 {}
N 420 -300 420 -220 {}
N 420 -220 420 -140 {}
N 260 -220 300 -220 {}
N 300 -220 420 -220 {}
C {devices/lab_wire.sym} 500 -220 0 0 {name=l3 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MPD
W=tcleval($::bootstrap_delay_p_w)
L=tcleval($::bootstrap_delay_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MND
W=tcleval($::bootstrap_delay_n_w)
L=tcleval($::bootstrap_delay_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -1000 660 -330 {}
N 660 -330 660 -300 {}
N 660 -270 660 -220 {}
N 660 -220 660 -170 {}
N 660 -140 660 -110 {}
N 660 -110 660 0 {}
N 620 -300 620 -220 {}
N 620 -220 620 -140 {}
N 460 -220 500 -220 {}
N 500 -220 620 -220 {}
C {devices/lab_wire.sym} 700 -220 0 0 {name=l4 sig_type=std_logic lab=CKD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MPE
W=tcleval($::bootstrap_delay_p_w)
L=tcleval($::bootstrap_delay_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=MNE
W=tcleval($::bootstrap_delay_n_w)
L=tcleval($::bootstrap_delay_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 860 -1000 860 -330 {}
N 860 -330 860 -300 {}
N 860 -270 860 -220 {}
N 860 -220 860 -170 {}
N 860 -140 860 -110 {}
N 860 -110 860 0 {}
N 820 -300 820 -220 {}
N 820 -220 820 -140 {}
N 660 -220 700 -220 {}
N 700 -220 820 -220 {}
C {devices/lab_wire.sym} 900 -220 0 0 {name=l5 sig_type=std_logic lab=CKDB}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MPF
W=tcleval($::bootstrap_delay_p_w)
L=tcleval($::bootstrap_delay_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -140 0 0 {name=MNF
W=tcleval($::bootstrap_delay_n_w)
L=tcleval($::bootstrap_delay_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1060 -1000 1060 -330 {}
N 1060 -330 1060 -300 {}
N 1060 -270 1060 -220 {}
N 1060 -220 1060 -170 {}
N 1060 -140 1060 -110 {}
N 1060 -110 1060 0 {}
N 1020 -300 1020 -220 {}
N 1020 -220 1020 -140 {}
N 860 -220 900 -220 {}
N 900 -220 1020 -220 {}
C {devices/lab_wire.sym} 1100 -220 0 0 {name=l6 sig_type=std_logic lab=CKE}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=MPG
W=tcleval($::bootstrap_delay_p_w)
L=tcleval($::bootstrap_delay_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -140 0 0 {name=MNG
W=tcleval($::bootstrap_delay_n_w)
L=tcleval($::bootstrap_delay_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1260 -1000 1260 -330 {}
N 1260 -330 1260 -300 {}
N 1260 -270 1260 -220 {}
N 1260 -220 1260 -170 {}
N 1260 -140 1260 -110 {}
N 1260 -110 1260 0 {}
N 1220 -300 1220 -220 {}
N 1220 -220 1220 -140 {}
N 1060 -220 1100 -220 {}
N 1100 -220 1160 -220 {}
N 1160 -220 1220 -220 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -880 0 0 {name=MP3
W=tcleval($::bootstrap_block_w)
L=tcleval($::bootstrap_block_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -540 0 0 {name=MN4
W=tcleval($::bootstrap_kick_w)
L=tcleval($::bootstrap_kick_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1340 -1000 1340 -910 {}
N 1340 -910 1340 -880 {}
N 1340 -850 1340 -600 {}
N 1340 -600 1340 -570 {}
N 1340 -540 1340 -510 {}
N 1340 -510 1340 -440 {}
N 1300 -880 1300 -720 {}
N 1300 -720 1300 -540 {}
N 1280 -720 1300 -720 {}
C {devices/lab_pin.sym} 1280 -720 0 0 {name=l93 sig_type=std_logic lab=CKD}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -860 2 0 {name=MP1
W=tcleval($::bootstrap_charge_w)
L=tcleval($::bootstrap_charge_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -680 0 0 {name=CB model=cap_mim_m3_1
W=tcleval($::bootstrap_boost_w)
L=tcleval($::bootstrap_boost_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -220 0 0 {name=MN1
W=tcleval($::bootstrap_reset_w)
L=tcleval($::bootstrap_reset_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -80 0 0 {name=MN10
W=tcleval($::bootstrap_reset_series_w)
L=tcleval($::bootstrap_reset_series_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1560 -1000 1560 -890 {}
N 1560 -860 1560 -830 {}
N 1560 -830 1560 -760 {}
N 1560 -760 1560 -710 {}
N 1560 -650 1560 -440 {}
N 1560 -440 1560 -250 {}
N 1260 -220 1360 -220 {}
N 1360 -220 1520 -220 {}
C {devices/lab_wire.sym} 1360 -220 0 0 {name=l7 sig_type=std_logic lab=CKEB}
N 1560 -190 1560 -150 {}
N 1560 -150 1560 -110 {}
C {devices/lab_wire.sym} 1560 -150 3 0 {name=l8 sig_type=std_logic lab=R}
N 1560 -80 1560 -50 {}
N 1560 -50 1560 0 {}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l9 sig_type=std_logic lab=CKB}
N 1560 -220 1680 -220 {}
N 1680 -220 1680 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -500 0 1 {name=MN3
W=tcleval($::bootstrap_hold_w)
L=tcleval($::bootstrap_hold_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -600 0 0 {name=MP2
W=tcleval($::bootstrap_pass_w)
L=tcleval($::bootstrap_pass_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1340 -600 1440 -600 {}
N 1440 -600 1720 -600 {}
N 1720 -600 1800 -600 {}
N 1720 -600 1720 -530 {}
C {devices/lab_wire.sym} 1440 -600 0 0 {name=l10 sig_type=std_logic lab=P}
N 1720 -500 1720 -470 {}
N 1720 -470 1720 -440 {}
N 1560 -760 1680 -760 {}
N 1680 -760 1840 -760 {}
N 1840 -760 1840 -630 {}
C {devices/lab_wire.sym} 1680 -760 0 0 {name=l11 sig_type=std_logic lab=TOP}
N 1840 -630 1840 -600 {}
N 1840 -570 1840 -500 {}
N 1760 -500 1840 -500 {}
N 1840 -500 1940 -500 {}
N 1600 -860 1760 -860 {}
N 1760 -860 1940 -860 {}
N 1940 -860 1940 -500 {}
C {devices/lab_wire.sym} 1760 -860 0 0 {name=l12 sig_type=std_logic lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -360 0 0 {name=MN8
W=tcleval($::bootstrap_pulldown_cascode_w)
L=tcleval($::bootstrap_pulldown_cascode_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -220 0 0 {name=MN9
W=tcleval($::bootstrap_pulldown_w)
L=tcleval($::bootstrap_pulldown_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1840 -500 1840 -390 {}
N 1840 -360 1840 -330 {}
N 1840 -330 1840 -290 {}
N 1840 -290 1840 -250 {}
C {devices/lab_wire.sym} 1840 -290 3 0 {name=l13 sig_type=std_logic lab=X}
N 1840 -220 1840 -190 {}
N 1840 -190 1840 0 {}
C {devices/lab_pin.sym} 1800 -360 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l15 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -330 0 0 {name=MP5
W=tcleval($::bootstrap_pulldown_hold_w)
L=tcleval($::bootstrap_pulldown_hold_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1720 -300 1720 -290 {}
N 1720 -290 1840 -290 {}
N 1720 -360 1720 -380 {}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l90 sig_type=std_logic lab=VDD}
N 1720 -330 1750 -330 {}
C {devices/lab_pin.sym} 1750 -330 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 1680 -330 1660 -330 {}
C {devices/lab_pin.sym} 1660 -330 0 0 {name=l92 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -500 0 0 {name=MN2
W=tcleval($::bootstrap_track_w)
L=tcleval($::bootstrap_track_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1940 -500 2020 -500 {}
N 2060 -500 2060 -470 {}
N 2060 -470 2060 -440 {}
N 1340 -440 1440 -440 {}
N 1440 -440 1560 -440 {}
N 1560 -440 1720 -440 {}
N 1720 -440 2060 -440 {}
C {devices/lab_wire.sym} 1440 -440 0 0 {name=l16 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -800 3 0 {name=MP4
W=tcleval($::bootstrap_input_p_w)
L=tcleval($::bootstrap_input_p_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -560 1 0 {name=MN6
W=tcleval($::bootstrap_input_n_w)
L=tcleval($::bootstrap_input_n_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -300 0 0 {name=MN7
W=tcleval($::bootstrap_input_reset_w)
L=tcleval($::bootstrap_input_reset_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2060 -680 2060 -530 {}
N 2060 -680 2180 -680 {}
N 2180 -680 2260 -680 {}
N 2260 -680 2330 -680 {}
C {devices/lab_wire.sym} 2260 -680 0 0 {name=l17 sig_type=std_logic lab=Y}
N 2330 -820 2330 -680 {}
N 2330 -680 2330 -540 {}
N 2390 -820 2390 -680 {}
N 2390 -680 2390 -540 {}
N 2360 -1000 2360 -820 {}
N 2360 -540 2360 0 {}
C {devices/lab_pin.sym} 2360 -780 3 0 {name=l18 sig_type=std_logic lab=CKDB}
C {devices/lab_pin.sym} 2360 -580 1 0 {name=l19 sig_type=std_logic lab=CKD}
N 2180 -680 2180 -330 {}
N 2180 -300 2180 -270 {}
N 2180 -270 2180 0 {}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l20 sig_type=std_logic lab=CKDB}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -700 1 0 {name=MS
W=tcleval($::bootstrap_main_w)
L=tcleval($::bootstrap_main_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -700 1 0 {name=MD
W=tcleval($::bootstrap_dummy_w)
L=tcleval($::bootstrap_dummy_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2390 -680 2440 -680 {}
N 2440 -680 2490 -680 {}
C {devices/iopin.sym} 2440 -880 0 1 {name=p4 lab=IN}
N 2440 -880 2440 -680 {}
N 2520 -680 2520 0 {}
C {devices/lab_pin.sym} 2520 -720 1 0 {name=l21 sig_type=std_logic lab=G}
N 2550 -680 2600 -680 {}
N 2600 -680 2650 -680 {}
N 2600 -800 2600 -680 {}
N 2600 -800 2760 -800 {}
N 2760 -800 2760 -680 {}
N 2710 -680 2760 -680 {}
N 2760 -680 2840 -680 {}
C {devices/iopin.sym} 2840 -680 0 0 {name=p5 lab=OUT}
N 2680 -680 2680 0 {}
C {devices/lab_pin.sym} 2680 -720 1 0 {name=l22 sig_type=std_logic lab=P}
T {When CK falls, MN8 and MN9 pull G to VSS before anything else moves. The transmission gate then releases Y, MP3 lifts P, and MN1 with MN10 pull BOT down.
MP5 holds X at VDD while the switch is on. MN8 sits in an isolated p-well tied to X, MN2 to MN4 in one tied to BOT, and MP1 and MP2 in an n-well tied to TOP.} -60 -1120 0 0 0.4 0.4 {}
