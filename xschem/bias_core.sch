v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 200 0 1 {name=p2 lab=VSS}
N -20 -600 1300 -600 {}
N -20 200 1300 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -520 0 1 {name=MP2
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 1 {name=MN1
W=tcleval($::bias_reference_w)
L=tcleval($::bias_reference_l)
nf=1
mult=tcleval($::bias_reference_units)
model=nfet_01v8
spiceprefix=X
}
N 100 -600 100 -550 {}
N 100 -520 100 -550 {}
N 100 -490 100 -250 {}
N 100 -250 100 -160 {}
N 100 -160 100 -130 {}
N 140 -100 140 -160 {}
N 140 -160 100 -160 {}
N 100 -70 100 200 {}
N 100 -100 100 -70 {}
N 100 -250 -20 -250 {}
C {devices/iopin.sym} -20 -250 0 1 {name=p3 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 280 -520 0 0 {name=MP1
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=MN2
W=tcleval($::bias_reference_wide_w)
L=tcleval($::bias_reference_wide_l)
nf=1
mult=tcleval($::bias_reference_wide_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 40 2 0 {name=RREF
L="tcleval([format %.12g [expr $::bias_resistor_units * $::bias_resistor_l]])"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 300 -600 300 -550 {}
N 300 -520 300 -550 {}
N 300 -490 300 -440 {}
N 300 -440 300 -130 {}
N 140 -100 260 -100 {}
N 300 -70 300 10 {}
C {devices/lab_wire.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=RS}
N 300 70 300 200 {}
N 300 -100 400 -100 {}
N 400 -100 400 40 {}
N 400 40 400 200 {}
N 320 40 400 40 {}
N 140 -520 140 -440 {}
N 140 -440 260 -440 {}
N 260 -440 300 -440 {}
N 260 -520 260 -440 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -520 0 0 {name=MP3
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 520 -600 520 -550 {}
N 520 -520 520 -550 {}
N 480 -520 480 -440 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 40 2 0 {name=RVREFI
L="tcleval([format %.12g [expr $::bias_vrefi_resistor_units * $::bias_vrefi_resistor_l]])"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 520 -490 520 -300 {}
N 520 -300 520 10 {}
N 520 70 520 200 {}
N 540 40 540 200 {}
N 520 -300 580 -300 {}
C {devices/opin.sym} 580 -300 0 0 {name=p4 lab=VREFI}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 0 {name=MP4
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 720 -600 720 -550 {}
N 720 -520 720 -550 {}
N 680 -520 680 -440 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -220 2 0 {name=RTRI
L="tcleval([format %.12g [expr $::bias_vtri_resistor_units * $::bias_vtri_resistor_l]])"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MT
W=tcleval($::bias_vtri_diode_w)
L=tcleval($::bias_vtri_diode_l)
nf=1
mult=tcleval($::bias_vtri_diode_units)
model=nfet_01v8
spiceprefix=X
}
N 720 -490 720 -300 {}
N 720 -300 720 -250 {}
N 720 -190 720 -160 {}
N 720 -160 720 -130 {}
N 680 -100 680 -160 {}
N 680 -160 720 -160 {}
C {devices/lab_wire.sym} 680 -160 0 0 {name=l2 sig_type=std_logic lab=TD}
N 720 -70 720 200 {}
N 720 -100 720 -70 {}
N 740 -220 820 -220 {}
N 820 -220 820 200 {}
N 720 -300 780 -300 {}
C {devices/opin.sym} 780 -300 0 0 {name=p5 lab=VTRI}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=MP5
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -600 920 -550 {}
N 920 -520 920 -550 {}
N 880 -520 880 -440 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MC
W=tcleval($::bias_ncascode_diode_w)
L=tcleval($::bias_ncascode_diode_l)
nf=1
mult=tcleval($::bias_ncascode_diode_units)
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 40 2 0 {name=RN
L="tcleval([format %.12g [expr $::bias_ncascode_resistor_units * $::bias_ncascode_resistor_l]])"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 920 -490 920 -300 {}
N 920 -300 920 -160 {}
N 920 -160 920 -130 {}
N 880 -100 880 -160 {}
N 880 -160 920 -160 {}
N 920 -70 920 10 {}
C {devices/lab_wire.sym} 920 -30 0 0 {name=l3 sig_type=std_logic lab=NS}
N 920 70 920 200 {}
N 920 -100 1020 -100 {}
N 1020 -100 1020 40 {}
N 1020 40 1020 200 {}
N 940 40 1020 40 {}
N 920 -300 980 -300 {}
C {devices/opin.sym} 980 -300 0 0 {name=p6 lab=VBNC}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -500 2 0 {name=RP
L="tcleval([format %.12g [expr $::bias_pcascode_resistor_units * $::bias_pcascode_resistor_l]])"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -380 0 1 {name=MPC
W=tcleval($::bias_pcascode_diode_w)
L=tcleval($::bias_pcascode_diode_l)
nf=1
mult=tcleval($::bias_pcascode_diode_units)
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MN3
W=tcleval($::bias_sink_w)
L=tcleval($::bias_sink_l)
nf=1
mult=tcleval($::bias_sink_units)
model=nfet_01v8
spiceprefix=X
}
N 1140 -600 1140 -530 {}
N 1140 -470 1140 -410 {}
C {devices/lab_wire.sym} 1140 -450 0 0 {name=l4 sig_type=std_logic lab=PS}
N 1140 -350 1140 -320 {}
N 1140 -320 1140 -260 {}
N 1140 -260 1140 -130 {}
N 1180 -380 1180 -320 {}
N 1180 -320 1140 -320 {}
N 1140 -380 1060 -380 {}
N 1060 -380 1060 -600 {}
N 1160 -500 1290 -500 {}
N 1290 -500 1290 200 {}
N 1140 -70 1140 200 {}
N 1140 -100 1140 -70 {}
N 1100 -100 1080 -100 {}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l5 sig_type=std_logic lab=VBN}
N 1140 -260 1200 -260 {}
C {devices/opin.sym} 1200 -260 0 0 {name=p7 lab=VBPC}
N 300 -440 480 -440 {}
N 480 -440 680 -440 {}
N 680 -440 880 -440 {}
N 880 -440 960 -440 {}
C {devices/iopin.sym} 960 -440 0 0 {name=p8 lab=VBP}
T {Resistors are drawn as one body of units x l each, and the layout splits them into segments.} -20 -760 0 0 0.4 0.4 {}
T {MP1 to MP5 are single units of the sources group.} -20 -720 0 0 0.4 0.4 {}
