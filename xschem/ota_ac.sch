v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=VDD value=\{vdd\}}
N 0 -30 0 -50 {}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 30 0 50 {}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 0 0 0 {name=VDDO value=\{vdd\}}
N 120 -30 120 -50 {}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l3 sig_type=std_logic lab=vddo}
N 120 30 120 50 {}
C {devices/lab_pin.sym} 120 50 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 0 0 0 {name=VDDC value=\{vdd\}}
N 240 -30 240 -50 {}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l5 sig_type=std_logic lab=vddc}
N 240 30 240 50 {}
C {devices/lab_pin.sym} 240 50 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 0 0 0 {name=VREF value=\{vdd/2\}}
N 360 -30 360 -50 {}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l7 sig_type=std_logic lab=vref}
N 360 30 360 50 {}
C {devices/lab_pin.sym} 360 50 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 0 0 0 {name=VDDS value=\{vdd\}}
N 480 -30 480 -50 {}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l9 sig_type=std_logic lab=vdds}
N 480 30 480 50 {}
C {devices/lab_pin.sym} 480 50 0 0 {name=l10 sig_type=std_logic lab=0}
T {VDDO feeds xota alone and gives the OTA supply current.
VDDS feeds MSENSE alone, one unit of the bias sources
with its drain at VREF, and gives the bias current per unit.} -60 -260 0 0 0.4 0.4 {}
C {bias.sym} 800 0 0 0 {name=xbias}
N 800 -100 800 -120 {}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 800 100 800 120 {}
C {devices/lab_pin.sym} 800 120 0 0 {name=l12 sig_type=std_logic lab=0}
N 900 -60 1060 -60 {}
C {devices/lab_wire.sym} 960 -60 0 0 {name=l13 sig_type=std_logic lab=vbp}
N 900 -30 940 -30 {}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l14 sig_type=std_logic lab=vbnc}
N 900 0 940 0 {}
C {devices/lab_pin.sym} 940 0 0 1 {name=l15 sig_type=std_logic lab=vbpc}
N 900 30 940 30 {}
C {devices/lab_pin.sym} 940 30 0 1 {name=l16 sig_type=std_logic lab=vrefi}
N 900 60 940 60 {}
C {devices/lab_pin.sym} 940 60 0 1 {name=l17 sig_type=std_logic lab=vtri}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -60 0 0 {name=MSENSE
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1100 -90 1100 -120 {}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l18 sig_type=std_logic lab=vdds}
N 1100 -60 1100 -90 {}
N 1100 -30 1100 -10 {}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l19 sig_type=std_logic lab=vref}
T {xbias is the bias block on its own supply VDD.
It biases all three OTAs.} 640 -260 0 0 0.4 0.4 {}
C {devices/vsource.sym} -200 400 0 0 {name=VIP value="dc 0 ac 0.5"}
N -200 370 -200 350 {}
C {devices/lab_pin.sym} -200 350 0 0 {name=l28 sig_type=std_logic lab=inp}
N -200 430 -200 450 {}
C {devices/lab_pin.sym} -200 450 0 0 {name=l29 sig_type=std_logic lab=vrefi}
C {devices/vsource.sym} -80 400 0 0 {name=VIN value="dc 0 ac -0.5"}
N -80 370 -80 350 {}
C {devices/lab_pin.sym} -80 350 0 0 {name=l30 sig_type=std_logic lab=inn}
N -80 430 -80 450 {}
C {devices/lab_pin.sym} -80 450 0 0 {name=l31 sig_type=std_logic lab=vrefi}
C {ota.sym} 200 400 0 0 {name=xota}
N 200 260 200 240 {}
C {devices/lab_pin.sym} 200 240 0 0 {name=l32 sig_type=std_logic lab=vddo}
N 200 540 200 560 {}
C {devices/lab_pin.sym} 200 560 0 0 {name=l33 sig_type=std_logic lab=0}
N 100 320 80 320 {}
C {devices/lab_pin.sym} 80 320 0 0 {name=l34 sig_type=std_logic lab=inp}
N 100 340 80 340 {}
C {devices/lab_pin.sym} 80 340 0 0 {name=l35 sig_type=std_logic lab=inn}
N 300 380 320 380 {}
C {devices/lab_pin.sym} 320 380 0 1 {name=l36 sig_type=std_logic lab=outp}
N 300 420 320 420 {}
C {devices/lab_pin.sym} 320 420 0 1 {name=l37 sig_type=std_logic lab=outn}
N 100 380 80 380 {}
C {devices/lab_pin.sym} 80 380 0 0 {name=l38 sig_type=std_logic lab=auxp}
N 100 400 80 400 {}
C {devices/lab_pin.sym} 80 400 0 0 {name=l39 sig_type=std_logic lab=auxn}
N 100 440 80 440 {}
C {devices/lab_pin.sym} 80 440 0 0 {name=l40 sig_type=std_logic lab=vtri}
N 100 460 80 460 {}
C {devices/lab_pin.sym} 80 460 0 0 {name=l41 sig_type=std_logic lab=vbp}
N 100 480 80 480 {}
C {devices/lab_pin.sym} 80 480 0 0 {name=l42 sig_type=std_logic lab=vbnc}
N 100 500 80 500 {}
C {devices/lab_pin.sym} 80 500 0 0 {name=l43 sig_type=std_logic lab=vbpc}
C {devices/res.sym} 450 340 0 0 {name=RAP value=1T footprint=1206 device=resistor m=1}
N 450 310 450 290 {}
C {devices/lab_pin.sym} 450 290 0 0 {name=l44 sig_type=std_logic lab=outp}
N 450 370 450 390 {}
C {devices/lab_pin.sym} 450 390 0 0 {name=l45 sig_type=std_logic lab=auxp}
C {devices/capa.sym} 550 340 0 0 {name=CAP value=1 footprint=1206 device=capacitor m=1}
N 550 310 550 290 {}
C {devices/lab_pin.sym} 550 290 0 0 {name=l46 sig_type=std_logic lab=auxp}
N 550 370 550 390 {}
C {devices/lab_pin.sym} 550 390 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/res.sym} 450 500 0 0 {name=RAN value=1T footprint=1206 device=resistor m=1}
N 450 470 450 450 {}
C {devices/lab_pin.sym} 450 450 0 0 {name=l48 sig_type=std_logic lab=outn}
N 450 530 450 550 {}
C {devices/lab_pin.sym} 450 550 0 0 {name=l49 sig_type=std_logic lab=auxn}
C {devices/capa.sym} 550 500 0 0 {name=CAN value=1 footprint=1206 device=capacitor m=1}
N 550 470 550 450 {}
C {devices/lab_pin.sym} 550 450 0 0 {name=l50 sig_type=std_logic lab=auxn}
N 550 530 550 550 {}
C {devices/lab_pin.sym} 550 550 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 340 0 0 {name=CLP value="tcleval([format %g [expr $::adc_pf + $::wiring_pf]]p)" footprint=1206 device=capacitor m=1}
N 700 310 700 290 {}
C {devices/lab_pin.sym} 700 290 0 0 {name=l133 sig_type=std_logic lab=outp}
N 700 370 700 390 {}
C {devices/lab_pin.sym} 700 390 0 0 {name=l134 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 340 0 0 {name=CSHP model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::sample_hold_units)
spiceprefix=X}
N 800 310 800 290 {}
C {devices/lab_pin.sym} 800 290 0 0 {name=l135 sig_type=std_logic lab=outp}
N 800 370 800 390 {}
C {devices/lab_pin.sym} 800 390 0 0 {name=l136 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 340 0 0 {name=CCMP model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_cmfb_units)
spiceprefix=X}
N 900 310 900 290 {}
C {devices/lab_pin.sym} 900 290 0 0 {name=l137 sig_type=std_logic lab=outp}
N 900 370 900 390 {}
C {devices/lab_pin.sym} 900 390 0 0 {name=l138 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 340 0 0 {name=CFP model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_feedback_units)
spiceprefix=X}
N 1000 310 1000 290 {}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l139 sig_type=std_logic lab=outp}
N 1000 370 1000 390 {}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l140 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 340 0 0 {name=CIP model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_input_units)
spiceprefix=X}
N 1100 310 1100 290 {}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l141 sig_type=std_logic lab=fbp}
N 1100 370 1100 390 {}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l142 sig_type=std_logic lab=0}
C {devices/res.sym} 1200 340 0 0 {name=RFP value=1T footprint=1206 device=resistor m=1}
N 1200 310 1200 290 {}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l165 sig_type=std_logic lab=fbp}
N 1200 370 1200 390 {}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l166 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 500 0 0 {name=CLN value="tcleval([format %g [expr $::adc_pf + $::wiring_pf]]p)" footprint=1206 device=capacitor m=1}
N 700 470 700 450 {}
C {devices/lab_pin.sym} 700 450 0 0 {name=l143 sig_type=std_logic lab=outn}
N 700 530 700 550 {}
C {devices/lab_pin.sym} 700 550 0 0 {name=l144 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CSHN model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::sample_hold_units)
spiceprefix=X}
N 800 470 800 450 {}
C {devices/lab_pin.sym} 800 450 0 0 {name=l145 sig_type=std_logic lab=outn}
N 800 530 800 550 {}
C {devices/lab_pin.sym} 800 550 0 0 {name=l146 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CCMN model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_cmfb_units)
spiceprefix=X}
N 900 470 900 450 {}
C {devices/lab_pin.sym} 900 450 0 0 {name=l147 sig_type=std_logic lab=outn}
N 900 530 900 550 {}
C {devices/lab_pin.sym} 900 550 0 0 {name=l148 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CFN model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_feedback_units)
spiceprefix=X}
N 1000 470 1000 450 {}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l149 sig_type=std_logic lab=outn}
N 1000 530 1000 550 {}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l150 sig_type=std_logic lab=fbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=CIN model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_input_units)
spiceprefix=X}
N 1100 470 1100 450 {}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l151 sig_type=std_logic lab=fbn}
N 1100 530 1100 550 {}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l152 sig_type=std_logic lab=0}
C {devices/res.sym} 1200 500 0 0 {name=RFN value=1T footprint=1206 device=resistor m=1}
N 1200 470 1200 450 {}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l167 sig_type=std_logic lab=fbn}
N 1200 530 1200 550 {}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l168 sig_type=std_logic lab=0}
T {Phase-2 load per side: S/H and CMFB MIM units to ground, the feedback unit in series with the
input units (1 TOhm gives their node a DC path), and the ADC and wiring as one ideal capacitor} -200 200 0 0 0.4 0.4 {}
C {devices/vsource.sym} -200 800 0 0 {name=VIPH value="dc 0 ac 0.5"}
N -200 770 -200 750 {}
C {devices/lab_pin.sym} -200 750 0 0 {name=l56 sig_type=std_logic lab=inph}
N -200 830 -200 850 {}
C {devices/lab_pin.sym} -200 850 0 0 {name=l57 sig_type=std_logic lab=vrefi}
C {devices/vsource.sym} -80 800 0 0 {name=VINH value="dc 0 ac -0.5"}
N -80 770 -80 750 {}
C {devices/lab_pin.sym} -80 750 0 0 {name=l58 sig_type=std_logic lab=innh}
N -80 830 -80 850 {}
C {devices/lab_pin.sym} -80 850 0 0 {name=l59 sig_type=std_logic lab=vrefi}
C {ota.sym} 200 800 0 0 {name=xotah}
N 200 660 200 640 {}
C {devices/lab_pin.sym} 200 640 0 0 {name=l60 sig_type=std_logic lab=vddc}
N 200 940 200 960 {}
C {devices/lab_pin.sym} 200 960 0 0 {name=l61 sig_type=std_logic lab=0}
N 100 720 80 720 {}
C {devices/lab_pin.sym} 80 720 0 0 {name=l62 sig_type=std_logic lab=inph}
N 100 740 80 740 {}
C {devices/lab_pin.sym} 80 740 0 0 {name=l63 sig_type=std_logic lab=innh}
N 300 780 320 780 {}
C {devices/lab_pin.sym} 320 780 0 1 {name=l64 sig_type=std_logic lab=outph}
N 300 820 320 820 {}
C {devices/lab_pin.sym} 320 820 0 1 {name=l65 sig_type=std_logic lab=outnh}
N 100 780 80 780 {}
C {devices/lab_pin.sym} 80 780 0 0 {name=l66 sig_type=std_logic lab=auxph}
N 100 800 80 800 {}
C {devices/lab_pin.sym} 80 800 0 0 {name=l67 sig_type=std_logic lab=auxnh}
N 100 840 80 840 {}
C {devices/lab_pin.sym} 80 840 0 0 {name=l68 sig_type=std_logic lab=vtri}
N 100 860 80 860 {}
C {devices/lab_pin.sym} 80 860 0 0 {name=l69 sig_type=std_logic lab=vbp}
N 100 880 80 880 {}
C {devices/lab_pin.sym} 80 880 0 0 {name=l70 sig_type=std_logic lab=vbnc}
N 100 900 80 900 {}
C {devices/lab_pin.sym} 80 900 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {devices/res.sym} 450 740 0 0 {name=RAPH value=1T footprint=1206 device=resistor m=1}
N 450 710 450 690 {}
C {devices/lab_pin.sym} 450 690 0 0 {name=l72 sig_type=std_logic lab=outph}
N 450 770 450 790 {}
C {devices/lab_pin.sym} 450 790 0 0 {name=l73 sig_type=std_logic lab=auxph}
C {devices/capa.sym} 550 740 0 0 {name=CAPH value=1 footprint=1206 device=capacitor m=1}
N 550 710 550 690 {}
C {devices/lab_pin.sym} 550 690 0 0 {name=l74 sig_type=std_logic lab=auxph}
N 550 770 550 790 {}
C {devices/lab_pin.sym} 550 790 0 0 {name=l75 sig_type=std_logic lab=0}
C {devices/res.sym} 450 900 0 0 {name=RANH value=1T footprint=1206 device=resistor m=1}
N 450 870 450 850 {}
C {devices/lab_pin.sym} 450 850 0 0 {name=l76 sig_type=std_logic lab=outnh}
N 450 930 450 950 {}
C {devices/lab_pin.sym} 450 950 0 0 {name=l77 sig_type=std_logic lab=auxnh}
C {devices/capa.sym} 550 900 0 0 {name=CANH value=1 footprint=1206 device=capacitor m=1}
N 550 870 550 850 {}
C {devices/lab_pin.sym} 550 850 0 0 {name=l78 sig_type=std_logic lab=auxnh}
N 550 930 550 950 {}
C {devices/lab_pin.sym} 550 950 0 0 {name=l79 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 740 0 0 {name=CLPH value="tcleval([set ::wiring_pf]p)" footprint=1206 device=capacitor m=1}
N 700 710 700 690 {}
C {devices/lab_pin.sym} 700 690 0 0 {name=l153 sig_type=std_logic lab=outph}
N 700 770 700 790 {}
C {devices/lab_pin.sym} 700 790 0 0 {name=l154 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 740 0 0 {name=CHPH model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_hold_units)
spiceprefix=X}
N 800 710 800 690 {}
C {devices/lab_pin.sym} 800 690 0 0 {name=l155 sig_type=std_logic lab=outph}
N 800 770 800 790 {}
C {devices/lab_pin.sym} 800 790 0 0 {name=l156 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 740 0 0 {name=CCMPH model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_cmfb_units)
spiceprefix=X}
N 900 710 900 690 {}
C {devices/lab_pin.sym} 900 690 0 0 {name=l157 sig_type=std_logic lab=outph}
N 900 770 900 790 {}
C {devices/lab_pin.sym} 900 790 0 0 {name=l158 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 900 0 0 {name=CLNH value="tcleval([set ::wiring_pf]p)" footprint=1206 device=capacitor m=1}
N 700 870 700 850 {}
C {devices/lab_pin.sym} 700 850 0 0 {name=l159 sig_type=std_logic lab=outnh}
N 700 930 700 950 {}
C {devices/lab_pin.sym} 700 950 0 0 {name=l160 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CHNH model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_hold_units)
spiceprefix=X}
N 800 870 800 850 {}
C {devices/lab_pin.sym} 800 850 0 0 {name=l161 sig_type=std_logic lab=outnh}
N 800 930 800 950 {}
C {devices/lab_pin.sym} 800 950 0 0 {name=l162 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CCMNH model=cap_mim_m3_1
W=tcleval($::capacitors_input_w)
L=tcleval($::capacitors_input_l)
MF=tcleval($::capacitors_cmfb_units)
spiceprefix=X}
N 900 870 900 850 {}
C {devices/lab_pin.sym} 900 850 0 0 {name=l163 sig_type=std_logic lab=outnh}
N 900 930 900 950 {}
C {devices/lab_pin.sym} 900 950 0 0 {name=l164 sig_type=std_logic lab=0}
T {C_H load per side: hold and CMFB MIM units to ground, wiring ideal} -200 600 0 0 0.4 0.4 {}
C {ota.sym} 200 1200 0 0 {name=xotaa}
N 200 1060 200 1040 {}
C {devices/lab_pin.sym} 200 1040 0 0 {name=l84 sig_type=std_logic lab=vddc}
N 200 1340 200 1360 {}
C {devices/lab_pin.sym} 200 1360 0 0 {name=l85 sig_type=std_logic lab=0}
N 100 1120 80 1120 {}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l86 sig_type=std_logic lab=vrefi}
N 100 1140 80 1140 {}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l87 sig_type=std_logic lab=vrefi}
N 300 1180 320 1180 {}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l88 sig_type=std_logic lab=outpa}
N 300 1220 320 1220 {}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l89 sig_type=std_logic lab=outna}
N 100 1180 80 1180 {}
C {devices/lab_pin.sym} 80 1180 0 0 {name=l90 sig_type=std_logic lab=auxpa}
N 100 1200 80 1200 {}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l91 sig_type=std_logic lab=auxna}
N 100 1240 80 1240 {}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l92 sig_type=std_logic lab=vtri}
N 100 1260 80 1260 {}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l93 sig_type=std_logic lab=vbp}
N 100 1280 80 1280 {}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l94 sig_type=std_logic lab=vbnc}
N 100 1300 80 1300 {}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l95 sig_type=std_logic lab=vbpc}
C {devices/res.sym} 450 1140 0 0 {name=RAPA value=1T footprint=1206 device=resistor m=1}
N 450 1110 450 1090 {}
C {devices/lab_pin.sym} 450 1090 0 0 {name=l96 sig_type=std_logic lab=outpa}
N 450 1170 450 1190 {}
C {devices/lab_pin.sym} 450 1190 0 0 {name=l97 sig_type=std_logic lab=holdpa}
C {devices/capa.sym} 550 1140 0 0 {name=CAPA value=1 footprint=1206 device=capacitor m=1}
N 550 1110 550 1090 {}
C {devices/lab_pin.sym} 550 1090 0 0 {name=l98 sig_type=std_logic lab=holdpa}
N 550 1170 550 1190 {}
C {devices/lab_pin.sym} 550 1190 0 0 {name=l99 sig_type=std_logic lab=0}
C {devices/vsource.sym} 650 1140 0 0 {name=VAP value="dc 0 ac 0.5"}
N 650 1110 650 1090 {}
C {devices/lab_pin.sym} 650 1090 0 0 {name=l100 sig_type=std_logic lab=auxpa}
N 650 1170 650 1190 {}
C {devices/lab_pin.sym} 650 1190 0 0 {name=l101 sig_type=std_logic lab=holdpa}
C {devices/res.sym} 450 1300 0 0 {name=RANA value=1T footprint=1206 device=resistor m=1}
N 450 1270 450 1250 {}
C {devices/lab_pin.sym} 450 1250 0 0 {name=l102 sig_type=std_logic lab=outna}
N 450 1330 450 1350 {}
C {devices/lab_pin.sym} 450 1350 0 0 {name=l103 sig_type=std_logic lab=holdna}
C {devices/capa.sym} 550 1300 0 0 {name=CANA value=1 footprint=1206 device=capacitor m=1}
N 550 1270 550 1250 {}
C {devices/lab_pin.sym} 550 1250 0 0 {name=l104 sig_type=std_logic lab=holdna}
N 550 1330 550 1350 {}
C {devices/lab_pin.sym} 550 1350 0 0 {name=l105 sig_type=std_logic lab=0}
C {devices/vsource.sym} 650 1300 0 0 {name=VAN value="dc 0 ac -0.5"}
N 650 1270 650 1250 {}
C {devices/lab_pin.sym} 650 1250 0 0 {name=l106 sig_type=std_logic lab=auxna}
N 650 1330 650 1350 {}
C {devices/lab_pin.sym} 650 1350 0 0 {name=l107 sig_type=std_logic lab=holdna}
C {devices/capa.sym} 800 1140 0 0 {name=CLPA value=2.8p footprint=1206 device=capacitor m=1}
N 800 1110 800 1090 {}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l108 sig_type=std_logic lab=outpa}
N 800 1170 800 1190 {}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l109 sig_type=std_logic lab=0}
C {devices/capa.sym} 800 1300 0 0 {name=CLNA value=2.8p footprint=1206 device=capacitor m=1}
N 800 1270 800 1250 {}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l110 sig_type=std_logic lab=outna}
N 800 1330 800 1350 {}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l111 sig_type=std_logic lab=0}
T {A3, from the auxiliary inputs} -200 1000 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 1300 100 0 0 {name=LIMITS
only_toplevel=false
value="tcleval(.csparam output_low = [set ::output_low_mv]e-3
.csparam output_headroom = [set ::output_headroom_mv]e-3
.csparam main_offset = [set ::main_offset_mv]e-3
.csparam supply = 'vdd')"}
C {devices/code_shown.sym} 1300 300 0 0 {name=MEASURE
only_toplevel=false
value=".param vdd=1.8
.control
* operating point
op
set op_plot = $curplot
let vrefi = v(vrefi)
let vtri = v(vtri)
let tail_vsd = v(vddo) - v(xota.tail)
let supply_ua = -1e6 * i(vddo)
let bias_na = -1e9 * i(vdds)
print vrefi vtri tail_vsd supply_ua bias_na

* open loop, auxiliary gates held
ac dec 100 0.01 100meg
let gain_ph2 = mag(v(outp) - v(outn))
let gain_ch = mag(v(outph) - v(outnh))
let gain_aux = mag(v(outpa) - v(outna))
let margin_ph2 = 180 + 180 / pi * cph(v(outp) - v(outn))
let margin_ch = 180 + 180 / pi * cph(v(outph) - v(outnh))
let ratio = gain_ph2 / gain_aux
meas ac a1_ph2 find gain_ph2 at=0.01
meas ac a3_ph2 find gain_aux at=0.01
meas ac a1_over_a3 find ratio at=0.01
meas ac gbw_ph2 when gain_ph2=1 fall=1
meas ac pm_ph2 find margin_ph2 when gain_ph2=1 fall=1
meas ac a1_ch find gain_ch at=0.01
meas ac gbw_ch when gain_ch=1 fall=1
meas ac pm_ch find margin_ch when gain_ch=1 fall=1

* phase-1 output at the offset bound, on VTRI, against the output range
let phase1 = a1_over_a3 * main_offset
let above_vtri = supply - output_headroom - (\{$op_plot\}.vtri + phase1)
let below_vtri = \{$op_plot\}.vtri - phase1 - output_low
let vtri_margin = (above_vtri + below_vtri - abs(above_vtri - below_vtri)) / 2
print vtri_margin
.endc"}
