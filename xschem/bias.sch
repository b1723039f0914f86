v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -120 160 0 1 {name=p2 lab=VSS}
N -120 -160 500 -160 {}
N -120 160 500 160 {}
C {bias_startup.sym} 0 0 0 0 {name=xstart}
N 0 -80 0 -160 {}
N 0 80 0 160 {}
C {bias_core.sym} 300 0 0 0 {name=xcore}
N 300 -100 300 -160 {}
N 300 100 300 160 {}
N 80 20 200 20 {}
C {devices/lab_wire.sym} 110 20 0 0 {name=l1 sig_type=std_logic lab=VBN}
N 80 -20 140 -20 {}
N 140 -20 200 -20 {}
N 140 -20 140 -110 {}
N 140 -110 160 -110 {}
C {devices/opin.sym} 160 -110 0 0 {name=p3 lab=VBP}
N 400 -60 460 -60 {}
C {devices/opin.sym} 460 -60 0 0 {name=p4 lab=VBNC}
N 400 -20 460 -20 {}
C {devices/opin.sym} 460 -20 0 0 {name=p5 lab=VBPC}
N 400 20 460 20 {}
C {devices/opin.sym} 460 20 0 0 {name=p6 lab=VREFI}
N 400 60 460 60 {}
C {devices/opin.sym} 460 60 0 0 {name=p7 lab=VTRI}
