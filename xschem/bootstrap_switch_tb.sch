v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -840 -400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
N -840 -430 -840 -460 {}
C {devices/lab_pin.sym} -840 -460 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -840 -370 -840 -340 {}
C {devices/gnd.sym} -840 -340 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -720 -400 0 0 {name=VCK value="pulse(0 \{vdd\} 2u 10n 10n 78.5u 125u)" savecurrent=false}
N -720 -430 -720 -460 {}
C {devices/lab_pin.sym} -720 -460 0 0 {name=l3 sig_type=std_logic lab=ck}
N -720 -370 -720 -340 {}
C {devices/gnd.sym} -720 -340 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -400 -400 0 0 {name=VCKV value="pulse(0 \{vdd\} 2u 10n 10n 70u 125u)" savecurrent=false}
N -400 -430 -400 -460 {}
C {devices/lab_pin.sym} -400 -460 0 0 {name=l5 sig_type=std_logic lab=ckv}
N -400 -370 -400 -340 {}
C {devices/gnd.sym} -400 -340 0 0 {name=l6 lab=0}
T {Supply and clocks. CKV falls 8.5 us before CK,
so the VREFI switches open first.} -880 -640 0 0 0.4 0.4 {}
C {bias.sym} 40 -400 0 0 {name=xbias}
N 40 -500 40 -520 {}
C {devices/lab_pin.sym} 40 -520 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 40 -300 40 -280 {}
C {devices/gnd.sym} 40 -280 0 0 {name=l8 lab=0}
N 140 -460 180 -460 {}
C {devices/lab_pin.sym} 180 -460 0 1 {name=l9 sig_type=std_logic lab=vbp}
N 140 -430 180 -430 {}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l10 sig_type=std_logic lab=vbnc}
N 140 -400 180 -400 {}
C {devices/lab_pin.sym} 180 -400 0 1 {name=l11 sig_type=std_logic lab=vbpc}
N 140 -370 180 -370 {}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l12 sig_type=std_logic lab=vrefi}
N 140 -340 180 -340 {}
C {devices/lab_pin.sym} 180 -340 0 1 {name=l13 sig_type=std_logic lab=vtri}
C {devices/vcvs.sym} 400 -400 0 0 {name=ETRI value=1}
N 360 -420 340 -420 {}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l14 sig_type=std_logic lab=vtri}
N 400 -430 400 -460 {}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l15 sig_type=std_logic lab=in_4}
N 400 -370 400 -350 {}
N 360 -380 360 -350 {}
N 360 -350 400 -350 {}
C {devices/gnd.sym} 400 -350 0 0 {name=l16 lab=0}
C {devices/vcvs.sym} 640 -400 0 0 {name=EVREFI value=1}
N 600 -420 580 -420 {}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l17 sig_type=std_logic lab=vrefi}
N 640 -430 640 -460 {}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l18 sig_type=std_logic lab=vrefi_v}
N 640 -370 640 -350 {}
N 600 -380 600 -350 {}
N 600 -350 640 -350 {}
C {devices/gnd.sym} 640 -350 0 0 {name=l19 lab=0}
C {devices/vcvs.sym} 880 -400 0 0 {name=ETRACK value=1}
N 840 -420 820 -420 {}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l20 sig_type=std_logic lab=vrefi}
N 880 -430 880 -460 {}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l21 sig_type=std_logic lab=vrefi_t}
N 880 -370 880 -350 {}
N 840 -380 840 -350 {}
N 840 -350 880 -350 {}
C {devices/gnd.sym} 880 -350 0 0 {name=l22 lab=0}
C {devices/vcvs.sym} 1120 -400 0 0 {name=ECHARGE value=1}
N 1080 -420 1060 -420 {}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l23 sig_type=std_logic lab=vtri}
N 1120 -430 1120 -460 {}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l24 sig_type=std_logic lab=in_q}
N 1120 -370 1120 -350 {}
N 1080 -380 1080 -350 {}
N 1080 -350 1120 -350 {}
C {devices/gnd.sym} 1120 -350 0 0 {name=l25 lab=0}
T {Bias block. The unity buffers take VREFI and VTRI
to the switches without loading it.} -20 -640 0 0 0.4 0.4 {}
T {Ron at 0.3 V, VDD/2, VDD - 0.3 V and VTRI. Each VOUT holds 5 mV
across its switch and reads the current through it.} -880 -160 0 0 0.4 0.4 {}
C {bootstrap_switch.sym} -600 200 0 0 {name=xr1}
N -600 120 -600 100 {}
C {devices/lab_pin.sym} -600 100 0 0 {name=l26 sig_type=std_logic lab=vdd}
N -600 280 -600 300 {}
C {devices/gnd.sym} -600 300 0 0 {name=l27 lab=0}
N -680 220 -700 220 {}
C {devices/lab_pin.sym} -700 220 0 0 {name=l28 sig_type=std_logic lab=ck}
C {devices/vsource.sym} -860 210 0 0 {name=VIN1 value=0.3 savecurrent=false}
N -860 240 -860 260 {}
C {devices/gnd.sym} -860 260 0 0 {name=l29 lab=0}
N -860 180 -720 180 {}
C {devices/lab_wire.sym} -730 180 0 0 {name=l30 sig_type=std_logic lab=in_1}
N -720 180 -680 180 {}
N -720 180 -720 0 {}
C {devices/vsource.sym} -600 0 1 0 {name=VOUT1 value=5m savecurrent=false}
N -720 0 -630 0 {}
N -570 0 -440 0 {}
N -440 0 -440 180 {}
N -520 180 -440 180 {}
C {devices/lab_wire.sym} -450 180 0 0 {name=l31 sig_type=std_logic lab=out_1}
C {bootstrap_switch.sym} -120 200 0 0 {name=xr2}
N -120 120 -120 100 {}
C {devices/lab_pin.sym} -120 100 0 0 {name=l32 sig_type=std_logic lab=vdd}
N -120 280 -120 300 {}
C {devices/gnd.sym} -120 300 0 0 {name=l33 lab=0}
N -200 220 -220 220 {}
C {devices/lab_pin.sym} -220 220 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/vsource.sym} -380 210 0 0 {name=VIN2 value=\{vdd/2\} savecurrent=false}
N -380 240 -380 260 {}
C {devices/gnd.sym} -380 260 0 0 {name=l35 lab=0}
N -380 180 -240 180 {}
C {devices/lab_wire.sym} -250 180 0 0 {name=l36 sig_type=std_logic lab=in_2}
N -240 180 -200 180 {}
N -240 180 -240 0 {}
C {devices/vsource.sym} -120 0 1 0 {name=VOUT2 value=5m savecurrent=false}
N -240 0 -150 0 {}
N -90 0 40 0 {}
N 40 0 40 180 {}
N -40 180 40 180 {}
C {devices/lab_wire.sym} 30 180 0 0 {name=l37 sig_type=std_logic lab=out_2}
C {bootstrap_switch.sym} 360 200 0 0 {name=xr3}
N 360 120 360 100 {}
C {devices/lab_pin.sym} 360 100 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 360 280 360 300 {}
C {devices/gnd.sym} 360 300 0 0 {name=l39 lab=0}
N 280 220 260 220 {}
C {devices/lab_pin.sym} 260 220 0 0 {name=l40 sig_type=std_logic lab=ck}
C {devices/vsource.sym} 100 210 0 0 {name=VIN3 value=\{vdd-0.3\} savecurrent=false}
N 100 240 100 260 {}
C {devices/gnd.sym} 100 260 0 0 {name=l41 lab=0}
N 100 180 240 180 {}
C {devices/lab_wire.sym} 230 180 0 0 {name=l42 sig_type=std_logic lab=in_3}
N 240 180 280 180 {}
N 240 180 240 0 {}
C {devices/vsource.sym} 360 0 1 0 {name=VOUT3 value=5m savecurrent=false}
N 240 0 330 0 {}
N 390 0 520 0 {}
N 520 0 520 180 {}
N 440 180 520 180 {}
C {devices/lab_wire.sym} 510 180 0 0 {name=l43 sig_type=std_logic lab=out_3}
C {bootstrap_switch.sym} 840 200 0 0 {name=xr4}
N 840 120 840 100 {}
C {devices/lab_pin.sym} 840 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 840 280 840 300 {}
C {devices/gnd.sym} 840 300 0 0 {name=l45 lab=0}
N 760 220 740 220 {}
C {devices/lab_pin.sym} 740 220 0 0 {name=l46 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 580 180 0 0 {name=l47 sig_type=std_logic lab=in_4}
N 580 180 720 180 {}
N 720 180 760 180 {}
N 720 180 720 0 {}
C {devices/vsource.sym} 840 0 1 0 {name=VOUT4 value=5m savecurrent=false}
N 720 0 810 0 {}
N 870 0 1000 0 {}
N 1000 0 1000 180 {}
N 920 180 1000 180 {}
C {devices/lab_wire.sym} 990 180 0 0 {name=l48 sig_type=std_logic lab=out_4}
T {VREFI switch, its Ron read the same way} 1180 -160 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l49 sig_type=std_logic lab=vrefi_v}
N 1220 180 1280 180 {}
N 1280 180 1350 180 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 160 1 0 {name=MV
W=tcleval($::switches_vrefi_w)
L=tcleval($::switches_vrefi_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1380 140 1380 100 {}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l50 sig_type=std_logic lab=ck}
N 1380 180 1380 240 {}
C {devices/gnd.sym} 1380 240 0 0 {name=l51 lab=0}
N 1280 180 1280 0 {}
C {devices/vsource.sym} 1380 0 1 0 {name=VOUTV value=5m savecurrent=false}
N 1280 0 1350 0 {}
N 1410 0 1480 0 {}
N 1480 0 1480 180 {}
N 1410 180 1480 180 {}
C {devices/lab_wire.sym} 1470 180 0 0 {name=l52 sig_type=std_logic lab=out_v}
T {Tracking. VSTEP steps full scale while the switches are open, and CA
settles through RSOURCE, the sampling switch and the VREFI switch.} -880 480 0 0 0.4 0.4 {}
C {devices/vsource.sym} -840 710 0 0 {name=VSTEP value="pwl(0 0.3 100u 0.3 100.01u \{vdd-0.3\})" savecurrent=false}
N -840 740 -840 760 {}
C {devices/gnd.sym} -840 760 0 0 {name=l53 lab=0}
N -840 680 -690 680 {}
C {devices/lab_wire.sym} -740 680 0 0 {name=l54 sig_type=std_logic lab=step}
C {devices/res.sym} -660 680 3 0 {name=rsource value=100k footprint=1206 device=resistor m=1}
C {bootstrap_switch.sym} -400 700 0 0 {name=xt}
N -630 680 -480 680 {}
C {devices/lab_wire.sym} -500 680 0 0 {name=l55 sig_type=std_logic lab=in_t}
N -480 720 -500 720 {}
C {devices/lab_pin.sym} -500 720 0 0 {name=l56 sig_type=std_logic lab=ck}
N -400 620 -400 600 {}
C {devices/lab_pin.sym} -400 600 0 0 {name=l57 sig_type=std_logic lab=vdd}
N -400 780 -400 800 {}
C {devices/gnd.sym} -400 800 0 0 {name=l58 lab=0}
C {devices/capa.sym} -200 680 3 0 {name=ca value=5p footprint=1206 device=capacitor m=1}
N -320 680 -230 680 {}
C {devices/lab_wire.sym} -250 680 0 0 {name=l59 sig_type=std_logic lab=out_t}
N -170 680 -80 680 {}
C {devices/lab_wire.sym} -90 680 0 0 {name=l60 sig_type=std_logic lab=plate_t}
C {devices/capa.sym} -80 710 0 0 {name=cp value=0.5p footprint=1206 device=capacitor m=1}
N -80 740 -80 760 {}
C {devices/gnd.sym} -80 760 0 0 {name=l61 lab=0}
N -80 680 30 680 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 660 3 1 {name=MT
W=tcleval($::switches_vrefi_w)
L=tcleval($::switches_vrefi_l)
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 60 640 60 620 {}
C {devices/lab_pin.sym} 60 620 0 0 {name=l62 sig_type=std_logic lab=ckv}
N 60 680 60 720 {}
C {devices/gnd.sym} 60 720 0 0 {name=l63 lab=0}
N 90 680 140 680 {}
C {devices/lab_pin.sym} 140 680 0 1 {name=l64 sig_type=std_logic lab=vrefi_t}
T {Charge injection. xq samples VTRI onto CQ from a stiff
source, and the step on out_q as it opens gives the charge.} 360 480 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 400 680 0 0 {name=l65 sig_type=std_logic lab=in_q}
C {bootstrap_switch.sym} 560 700 0 0 {name=xq}
N 400 680 480 680 {}
N 480 720 460 720 {}
C {devices/lab_pin.sym} 460 720 0 0 {name=l66 sig_type=std_logic lab=ck}
N 560 620 560 600 {}
C {devices/lab_pin.sym} 560 600 0 0 {name=l67 sig_type=std_logic lab=vdd}
N 560 780 560 800 {}
C {devices/gnd.sym} 560 800 0 0 {name=l68 lab=0}
N 640 680 720 680 {}
C {devices/lab_wire.sym} 710 680 0 0 {name=l69 sig_type=std_logic lab=out_q}
C {devices/capa.sym} 720 710 0 0 {name=cq value=2p footprint=1206 device=capacitor m=1}
N 720 740 720 760 {}
C {devices/gnd.sym} 720 760 0 0 {name=l70 lab=0}
T {Opening charge into 2 pF from a model of the OTA output, the closed-loop output resistance
and the output node's capacitance of the sizes at tt: phase 2 at 0.3 V, VDD/2 and VDD - 0.3 V,
phase 1 at VTRI. VC1 to VC4 read the charge each draws as it closes.} -880 940 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} -880 1160 0 0 {name=l_c1_s sig_type=std_logic lab=in_1}
N -880 1160 -840 1160 {}
C {devices/vsource.sym} -810 1160 1 0 {name=VC1 value=0 savecurrent=false}
N -780 1160 -750 1160 {}
C {devices/res.sym} -720 1160 3 0 {name=rc1 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N -690 1160 -640 1160 {}
N -640 1160 -580 1160 {}
C {devices/lab_wire.sym} -590 1160 0 0 {name=l_c1_i sig_type=std_logic lab=in_c1}
C {devices/capa.sym} -640 1190 0 0 {name=cc1 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N -640 1220 -640 1240 {}
C {devices/gnd.sym} -640 1240 0 0 {name=l_c1_g1 lab=0}
C {bootstrap_switch.sym} -500 1180 0 0 {name=xc1}
N -500 1100 -500 1080 {}
C {devices/lab_pin.sym} -500 1080 0 0 {name=l_c1_v sig_type=std_logic lab=vdd}
N -500 1260 -500 1280 {}
C {devices/gnd.sym} -500 1280 0 0 {name=l_c1_g2 lab=0}
N -580 1200 -600 1200 {}
C {devices/lab_pin.sym} -600 1200 0 0 {name=l_c1_c sig_type=std_logic lab=ck}
N -420 1160 -340 1160 {}
C {devices/lab_wire.sym} -350 1160 0 0 {name=l_c1_o sig_type=std_logic lab=out_c1}
C {devices/capa.sym} -340 1190 0 0 {name=chc1 value=2p footprint=1206 device=capacitor m=1}
N -340 1220 -340 1240 {}
C {devices/gnd.sym} -340 1240 0 0 {name=l_c1_g3 lab=0}
C {devices/lab_pin.sym} -240 1160 0 0 {name=l_c2_s sig_type=std_logic lab=in_2}
N -240 1160 -200 1160 {}
C {devices/vsource.sym} -170 1160 1 0 {name=VC2 value=0 savecurrent=false}
N -140 1160 -110 1160 {}
C {devices/res.sym} -80 1160 3 0 {name=rc2 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N -50 1160 0 1160 {}
N 0 1160 60 1160 {}
C {devices/lab_wire.sym} 50 1160 0 0 {name=l_c2_i sig_type=std_logic lab=in_c2}
C {devices/capa.sym} 0 1190 0 0 {name=cc2 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N 0 1220 0 1240 {}
C {devices/gnd.sym} 0 1240 0 0 {name=l_c2_g1 lab=0}
C {bootstrap_switch.sym} 140 1180 0 0 {name=xc2}
N 140 1100 140 1080 {}
C {devices/lab_pin.sym} 140 1080 0 0 {name=l_c2_v sig_type=std_logic lab=vdd}
N 140 1260 140 1280 {}
C {devices/gnd.sym} 140 1280 0 0 {name=l_c2_g2 lab=0}
N 60 1200 40 1200 {}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l_c2_c sig_type=std_logic lab=ck}
N 220 1160 300 1160 {}
C {devices/lab_wire.sym} 290 1160 0 0 {name=l_c2_o sig_type=std_logic lab=out_c2}
C {devices/capa.sym} 300 1190 0 0 {name=chc2 value=2p footprint=1206 device=capacitor m=1}
N 300 1220 300 1240 {}
C {devices/gnd.sym} 300 1240 0 0 {name=l_c2_g3 lab=0}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l_c3_s sig_type=std_logic lab=in_3}
N 400 1160 440 1160 {}
C {devices/vsource.sym} 470 1160 1 0 {name=VC3 value=0 savecurrent=false}
N 500 1160 530 1160 {}
C {devices/res.sym} 560 1160 3 0 {name=rc3 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N 590 1160 640 1160 {}
N 640 1160 700 1160 {}
C {devices/lab_wire.sym} 690 1160 0 0 {name=l_c3_i sig_type=std_logic lab=in_c3}
C {devices/capa.sym} 640 1190 0 0 {name=cc3 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N 640 1220 640 1240 {}
C {devices/gnd.sym} 640 1240 0 0 {name=l_c3_g1 lab=0}
C {bootstrap_switch.sym} 780 1180 0 0 {name=xc3}
N 780 1100 780 1080 {}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l_c3_v sig_type=std_logic lab=vdd}
N 780 1260 780 1280 {}
C {devices/gnd.sym} 780 1280 0 0 {name=l_c3_g2 lab=0}
N 700 1200 680 1200 {}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l_c3_c sig_type=std_logic lab=ck}
N 860 1160 940 1160 {}
C {devices/lab_wire.sym} 930 1160 0 0 {name=l_c3_o sig_type=std_logic lab=out_c3}
C {devices/capa.sym} 940 1190 0 0 {name=chc3 value=2p footprint=1206 device=capacitor m=1}
N 940 1220 940 1240 {}
C {devices/gnd.sym} 940 1240 0 0 {name=l_c3_g3 lab=0}
C {devices/lab_pin.sym} 1040 1160 0 0 {name=l_c4_s sig_type=std_logic lab=in_q}
N 1040 1160 1080 1160 {}
C {devices/vsource.sym} 1110 1160 1 0 {name=VC4 value=0 savecurrent=false}
N 1140 1160 1170 1160 {}
C {devices/res.sym} 1200 1160 3 0 {name=rc4 value=\{ota_r1\} footprint=1206 device=resistor m=1}
N 1230 1160 1280 1160 {}
N 1280 1160 1340 1160 {}
C {devices/lab_wire.sym} 1330 1160 0 0 {name=l_c4_i sig_type=std_logic lab=in_c4}
C {devices/capa.sym} 1280 1190 0 0 {name=cc4 value=\{ota_c1\} footprint=1206 device=capacitor m=1}
N 1280 1220 1280 1240 {}
C {devices/gnd.sym} 1280 1240 0 0 {name=l_c4_g1 lab=0}
C {bootstrap_switch.sym} 1420 1180 0 0 {name=xc4}
N 1420 1100 1420 1080 {}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l_c4_v sig_type=std_logic lab=vdd}
N 1420 1260 1420 1280 {}
C {devices/gnd.sym} 1420 1280 0 0 {name=l_c4_g2 lab=0}
N 1340 1200 1320 1200 {}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l_c4_c sig_type=std_logic lab=ck}
N 1500 1160 1580 1160 {}
C {devices/lab_wire.sym} 1570 1160 0 0 {name=l_c4_o sig_type=std_logic lab=out_c4}
C {devices/capa.sym} 1580 1190 0 0 {name=chc4 value=2p footprint=1206 device=capacitor m=1}
N 1580 1220 1580 1240 {}
C {devices/gnd.sym} 1580 1240 0 0 {name=l_c4_g3 lab=0}
T {Held error of 2.2 pF, the S/H and the ADC, from the same models} -880 1340 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} -880 1480 0 0 {name=l_h1_s sig_type=std_logic lab=in_1}
N -880 1480 -750 1480 {}
C {devices/res.sym} -720 1480 3 0 {name=rh1 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N -690 1480 -640 1480 {}
N -640 1480 -580 1480 {}
C {devices/lab_wire.sym} -590 1480 0 0 {name=l_h1_i sig_type=std_logic lab=in_h1}
C {devices/capa.sym} -640 1510 0 0 {name=ch1 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N -640 1540 -640 1560 {}
C {devices/gnd.sym} -640 1560 0 0 {name=l_h1_g1 lab=0}
C {bootstrap_switch.sym} -500 1500 0 0 {name=xh1}
N -500 1420 -500 1400 {}
C {devices/lab_pin.sym} -500 1400 0 0 {name=l_h1_v sig_type=std_logic lab=vdd}
N -500 1580 -500 1600 {}
C {devices/gnd.sym} -500 1600 0 0 {name=l_h1_g2 lab=0}
N -580 1520 -600 1520 {}
C {devices/lab_pin.sym} -600 1520 0 0 {name=l_h1_c sig_type=std_logic lab=ck}
N -420 1480 -340 1480 {}
C {devices/lab_wire.sym} -350 1480 0 0 {name=l_h1_o sig_type=std_logic lab=out_h1}
C {devices/capa.sym} -340 1510 0 0 {name=chh1 value=2.2p footprint=1206 device=capacitor m=1}
N -340 1540 -340 1560 {}
C {devices/gnd.sym} -340 1560 0 0 {name=l_h1_g3 lab=0}
C {devices/lab_pin.sym} -240 1480 0 0 {name=l_h2_s sig_type=std_logic lab=in_2}
N -240 1480 -110 1480 {}
C {devices/res.sym} -80 1480 3 0 {name=rh2 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N -50 1480 0 1480 {}
N 0 1480 60 1480 {}
C {devices/lab_wire.sym} 50 1480 0 0 {name=l_h2_i sig_type=std_logic lab=in_h2}
C {devices/capa.sym} 0 1510 0 0 {name=ch2 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N 0 1540 0 1560 {}
C {devices/gnd.sym} 0 1560 0 0 {name=l_h2_g1 lab=0}
C {bootstrap_switch.sym} 140 1500 0 0 {name=xh2}
N 140 1420 140 1400 {}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l_h2_v sig_type=std_logic lab=vdd}
N 140 1580 140 1600 {}
C {devices/gnd.sym} 140 1600 0 0 {name=l_h2_g2 lab=0}
N 60 1520 40 1520 {}
C {devices/lab_pin.sym} 40 1520 0 0 {name=l_h2_c sig_type=std_logic lab=ck}
N 220 1480 300 1480 {}
C {devices/lab_wire.sym} 290 1480 0 0 {name=l_h2_o sig_type=std_logic lab=out_h2}
C {devices/capa.sym} 300 1510 0 0 {name=chh2 value=2.2p footprint=1206 device=capacitor m=1}
N 300 1540 300 1560 {}
C {devices/gnd.sym} 300 1560 0 0 {name=l_h2_g3 lab=0}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l_h3_s sig_type=std_logic lab=in_3}
N 400 1480 530 1480 {}
C {devices/res.sym} 560 1480 3 0 {name=rh3 value=\{ota_r2\} footprint=1206 device=resistor m=1}
N 590 1480 640 1480 {}
N 640 1480 700 1480 {}
C {devices/lab_wire.sym} 690 1480 0 0 {name=l_h3_i sig_type=std_logic lab=in_h3}
C {devices/capa.sym} 640 1510 0 0 {name=ch3 value=\{ota_c2\} footprint=1206 device=capacitor m=1}
N 640 1540 640 1560 {}
C {devices/gnd.sym} 640 1560 0 0 {name=l_h3_g1 lab=0}
C {bootstrap_switch.sym} 780 1500 0 0 {name=xh3}
N 780 1420 780 1400 {}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_h3_v sig_type=std_logic lab=vdd}
N 780 1580 780 1600 {}
C {devices/gnd.sym} 780 1600 0 0 {name=l_h3_g2 lab=0}
N 700 1520 680 1520 {}
C {devices/lab_pin.sym} 680 1520 0 0 {name=l_h3_c sig_type=std_logic lab=ck}
N 860 1480 940 1480 {}
C {devices/lab_wire.sym} 930 1480 0 0 {name=l_h3_o sig_type=std_logic lab=out_h3}
C {devices/capa.sym} 940 1510 0 0 {name=chh3 value=2.2p footprint=1206 device=capacitor m=1}
N 940 1540 940 1560 {}
C {devices/gnd.sym} 940 1560 0 0 {name=l_h3_g3 lab=0}
C {devices/lab_pin.sym} 1040 1480 0 0 {name=l_h4_s sig_type=std_logic lab=in_q}
N 1040 1480 1170 1480 {}
C {devices/res.sym} 1200 1480 3 0 {name=rh4 value=\{ota_r1\} footprint=1206 device=resistor m=1}
N 1230 1480 1280 1480 {}
N 1280 1480 1340 1480 {}
C {devices/lab_wire.sym} 1330 1480 0 0 {name=l_h4_i sig_type=std_logic lab=in_h4}
C {devices/capa.sym} 1280 1510 0 0 {name=ch4 value=\{ota_c1\} footprint=1206 device=capacitor m=1}
N 1280 1540 1280 1560 {}
C {devices/gnd.sym} 1280 1560 0 0 {name=l_h4_g1 lab=0}
C {bootstrap_switch.sym} 1420 1500 0 0 {name=xh4}
N 1420 1420 1420 1400 {}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l_h4_v sig_type=std_logic lab=vdd}
N 1420 1580 1420 1600 {}
C {devices/gnd.sym} 1420 1600 0 0 {name=l_h4_g2 lab=0}
N 1340 1520 1320 1520 {}
C {devices/lab_pin.sym} 1320 1520 0 0 {name=l_h4_c sig_type=std_logic lab=ck}
N 1500 1480 1580 1480 {}
C {devices/lab_wire.sym} 1570 1480 0 0 {name=l_h4_o sig_type=std_logic lab=out_h4}
C {devices/capa.sym} 1580 1510 0 0 {name=chh4 value=2.2p footprint=1206 device=capacitor m=1}
N 1580 1540 1580 1560 {}
C {devices/gnd.sym} 1580 1560 0 0 {name=l_h4_g3 lab=0}
C {devices/code_shown.sym} 1700 940 0 0 {name=WELLS
only_toplevel=false
value="tcleval(* Well junctions that extraction leaves out: the n-well at TOP to the substrate, and
* the isolated p-wells at BOT and X to their deep n-wells at VDD. The kit's diode models
* stop the transient here (timestep too small), so each copy gets the leakage and the
* capacitance that those models give at the well's reverse bias, from the probes below,
* each with its cathode at the bias and its anode at ground.
.param top_area=$::bootstrap_well_top_area top_perimeter=$::bootstrap_well_top_perimeter
.param bot_area=$::bootstrap_well_bot_area bot_perimeter=$::bootstrap_well_bot_perimeter
.param x_area=$::bootstrap_well_x_area x_perimeter=$::bootstrap_well_x_perimeter
.param leak_top=0 leak_bot=0 leak_x=0 cap_top=1e-15 cap_bot=1e-15 cap_x=1e-15
VWT wt 0 dc '1.5*vdd' ac 1
XWT 0 wt sky130_fd_pr__model__parasitic__diode_pd2nw area='top_area' perim='top_perimeter'
VWB wb 0 dc '0.5*vdd' ac 1
XWB 0 wb sky130_fd_pr__model__parasitic__diode_pw2dn area='bot_area' perim='bot_perimeter'
VWX wx 0 dc '0.25*vdd' ac 1
XWX 0 wx sky130_fd_pr__model__parasitic__diode_pw2dn area='x_area' perim='x_perimeter'
ITxr1 xr1.top 0 'leak_top'
CTxr1 xr1.top 0 'cap_top'
IBxr1 vdd xr1.bot 'leak_bot'
CBxr1 xr1.bot vdd 'cap_bot'
IXxr1 vdd xr1.x 'leak_x'
CXxr1 xr1.x vdd 'cap_x'
ITxr2 xr2.top 0 'leak_top'
CTxr2 xr2.top 0 'cap_top'
IBxr2 vdd xr2.bot 'leak_bot'
CBxr2 xr2.bot vdd 'cap_bot'
IXxr2 vdd xr2.x 'leak_x'
CXxr2 xr2.x vdd 'cap_x'
ITxr3 xr3.top 0 'leak_top'
CTxr3 xr3.top 0 'cap_top'
IBxr3 vdd xr3.bot 'leak_bot'
CBxr3 xr3.bot vdd 'cap_bot'
IXxr3 vdd xr3.x 'leak_x'
CXxr3 xr3.x vdd 'cap_x'
ITxr4 xr4.top 0 'leak_top'
CTxr4 xr4.top 0 'cap_top'
IBxr4 vdd xr4.bot 'leak_bot'
CBxr4 xr4.bot vdd 'cap_bot'
IXxr4 vdd xr4.x 'leak_x'
CXxr4 xr4.x vdd 'cap_x'
ITxt xt.top 0 'leak_top'
CTxt xt.top 0 'cap_top'
IBxt vdd xt.bot 'leak_bot'
CBxt xt.bot vdd 'cap_bot'
IXxt vdd xt.x 'leak_x'
CXxt xt.x vdd 'cap_x'
ITxq xq.top 0 'leak_top'
CTxq xq.top 0 'cap_top'
IBxq vdd xq.bot 'leak_bot'
CBxq xq.bot vdd 'cap_bot'
IXxq vdd xq.x 'leak_x'
CXxq xq.x vdd 'cap_x'
ITxc1 xc1.top 0 'leak_top'
CTxc1 xc1.top 0 'cap_top'
IBxc1 vdd xc1.bot 'leak_bot'
CBxc1 xc1.bot vdd 'cap_bot'
IXxc1 vdd xc1.x 'leak_x'
CXxc1 xc1.x vdd 'cap_x'
ITxc2 xc2.top 0 'leak_top'
CTxc2 xc2.top 0 'cap_top'
IBxc2 vdd xc2.bot 'leak_bot'
CBxc2 xc2.bot vdd 'cap_bot'
IXxc2 vdd xc2.x 'leak_x'
CXxc2 xc2.x vdd 'cap_x'
ITxc3 xc3.top 0 'leak_top'
CTxc3 xc3.top 0 'cap_top'
IBxc3 vdd xc3.bot 'leak_bot'
CBxc3 xc3.bot vdd 'cap_bot'
IXxc3 vdd xc3.x 'leak_x'
CXxc3 xc3.x vdd 'cap_x'
ITxc4 xc4.top 0 'leak_top'
CTxc4 xc4.top 0 'cap_top'
IBxc4 vdd xc4.bot 'leak_bot'
CBxc4 xc4.bot vdd 'cap_bot'
IXxc4 vdd xc4.x 'leak_x'
CXxc4 xc4.x vdd 'cap_x'
ITxh1 xh1.top 0 'leak_top'
CTxh1 xh1.top 0 'cap_top'
IBxh1 vdd xh1.bot 'leak_bot'
CBxh1 xh1.bot vdd 'cap_bot'
IXxh1 vdd xh1.x 'leak_x'
CXxh1 xh1.x vdd 'cap_x'
ITxh2 xh2.top 0 'leak_top'
CTxh2 xh2.top 0 'cap_top'
IBxh2 vdd xh2.bot 'leak_bot'
CBxh2 xh2.bot vdd 'cap_bot'
IXxh2 vdd xh2.x 'leak_x'
CXxh2 xh2.x vdd 'cap_x'
ITxh3 xh3.top 0 'leak_top'
CTxh3 xh3.top 0 'cap_top'
IBxh3 vdd xh3.bot 'leak_bot'
CBxh3 xh3.bot vdd 'cap_bot'
IXxh3 vdd xh3.x 'leak_x'
CXxh3 xh3.x vdd 'cap_x'
ITxh4 xh4.top 0 'leak_top'
CTxh4 xh4.top 0 'cap_top'
IBxh4 vdd xh4.bot 'leak_bot'
CBxh4 xh4.bot vdd 'cap_bot'
IXxh4 vdd xh4.x 'leak_x'
CXxh4 xh4.x vdd 'cap_x'
* the OTA output models
.param ota_r2='$::ota_output_phase2_kohm * 1e3' ota_c2='$::ota_output_phase2_pf * 1e-12'
.param ota_r1='$::ota_output_phase1_kohm * 1e3' ota_c1='$::ota_output_phase1_pf * 1e-12')"}
T {Well junctions of every copy, from the drawn wells, which extraction leaves out} 1700 880 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 1700 -640 0 0 {name=MEASURE
only_toplevel=false
value=".param vdd=1.8

.options method=gear
.control
set wr_vecnames
set wr_singlescale

* well junctions from the kit's diode models at their reverse bias
op
let leak = abs(i(vwt))
set leak_top = "$&leak"
let leak = abs(i(vwb))
set leak_bot = "$&leak"
let leak = abs(i(vwx))
set leak_x = "$&leak"
ac lin 1 1k 1k
let cap = abs(imag(i(vwt))) / (2 * pi * 1e3)
set cap_top = "$&cap"
let cap = abs(imag(i(vwb))) / (2 * pi * 1e3)
set cap_bot = "$&cap"
let cap = abs(imag(i(vwx))) / (2 * pi * 1e3)
set cap_x = "$&cap"
echo well leakage top $leak_top bot $leak_bot x $leak_x A, capacitance top $cap_top bot $cap_bot x $cap_x F
alterparam leak_top = $leak_top
alterparam leak_bot = $leak_bot
alterparam leak_x = $leak_x
alterparam cap_top = $cap_top
alterparam cap_bot = $cap_bot
alterparam cap_x = $cap_x
reset
tran 5n 210u

* figures in the second on phase, 23 us after it rose
meas tran supply find v(vdd) at=150u
meas tran i1 find i(vout1) at=150u
meas tran i2 find i(vout2) at=150u
meas tran i3 find i(vout3) at=150u
meas tran i4 find i(vout4) at=150u
meas tran iv find i(voutv) at=150u
let ron_low_kohm = 5e-3 / abs(i1) / 1e3
let ron_mid_kohm = 5e-3 / abs(i2) / 1e3
let ron_high_kohm = 5e-3 / abs(i3) / 1e3
let ron_vtri_kohm = 5e-3 / abs(i4) / 1e3
let ron_vrefi_kohm = 5e-3 / abs(iv) / 1e3
let series_kohm = vecmax(vector(1)*0 + ron_low_kohm)
if ron_mid_kohm > series_kohm
  let series_kohm = ron_mid_kohm
end
if ron_high_kohm > series_kohm
  let series_kohm = ron_high_kohm
end
let series_kohm = series_kohm + ron_vrefi_kohm

meas tran g1 find v(xr1.g) at=150u
meas tran g2 find v(xr2.g) at=150u
meas tran g3 find v(xr3.g) at=150u
meas tran g4 find v(xr4.g) at=150u
meas tran l4 find v(in_4) at=150u
let drive1 = (g1 - 0.3) / supply
let drive2 = (g2 - supply / 2) / supply
let drive3 = (g3 - supply + 0.3) / supply
let drive4 = (g4 - l4) / supply
let gate_drive_ratio = drive1
if drive2 < gate_drive_ratio
  let gate_drive_ratio = drive2
end
if drive3 < gate_drive_ratio
  let gate_drive_ratio = drive3
end
if drive4 < gate_drive_ratio
  let gate_drive_ratio = drive4
end
let vgs_max_v = vecmax(v(xr1.g) - v(in_1))
let vtri_v = l4

* tracking error as the VREFI switch opens, 70 us after the second rise
meas tran top_t find v(out_t) at=196.9u
meas tran bottom_t find v(plate_t) at=196.9u
meas tran step_t find v(step) at=196.9u
meas tran vrefi_at find v(vrefi_t) at=196.9u
let tracking_ppm = abs((top_t - bottom_t) - (step_t - vrefi_at)) / (supply - 0.6) * 1e6

* charge at the first opening edge
meas tran qbefore find v(out_q) at=80.4u
meas tran qafter find v(out_q) at=81.5u
let charge_fc = (qafter - qbefore) * 2e-12 * 1e15

* the same from the OTA output models, and the held error of 2.2 pF against the input
* just before the edge
meas tran c1before find v(out_c1) at=80.4u
meas tran c1after find v(out_c1) at=81.5u
meas tran c2before find v(out_c2) at=80.4u
meas tran c2after find v(out_c2) at=81.5u
meas tran c3before find v(out_c3) at=80.4u
meas tran c3after find v(out_c3) at=81.5u
meas tran c4before find v(out_c4) at=80.4u
meas tran c4after find v(out_c4) at=81.5u
let charge_low_fc = (c1after - c1before) * 2e-12 * 1e15
let charge_mid_fc = (c2after - c2before) * 2e-12 * 1e15
let charge_high_fc = (c3after - c3before) * 2e-12 * 1e15
let charge_vtri_fc = (c4after - c4before) * 2e-12 * 1e15
meas tran h1before find v(in_h1) at=80.4u
meas tran h1after find v(out_h1) at=81.5u
meas tran h2before find v(in_h2) at=80.4u
meas tran h2after find v(out_h2) at=81.5u
meas tran h3before find v(in_h3) at=80.4u
meas tran h3after find v(out_h3) at=81.5u
meas tran h4before find v(in_h4) at=80.4u
meas tran h4after find v(out_h4) at=81.5u
let held_low_mv = (h1after - h1before) * 1e3
let held_mid_mv = (h2after - h2before) * 1e3
let held_high_mv = (h3after - h3before) * 1e3
let held_vtri_mv = (h4after - h4before) * 1e3

* charge drawn from each model's source as the switch closes again at 127 us
meas tran q1close integ i(vc1) from=126.9u to=146.9u
meas tran q2close integ i(vc2) from=126.9u to=146.9u
meas tran q3close integ i(vc3) from=126.9u to=146.9u
meas tran q4close integ i(vc4) from=126.9u to=146.9u
let closing_low_fc = abs(q1close) * 1e15
let closing_mid_fc = abs(q2close) * 1e15
let closing_high_fc = abs(q3close) * 1e15
let closing_vtri_fc = abs(q4close) * 1e15

* gate level at the end of the longest on time, PHI1D's 78.5 us, just before CK falls at 205.5 us
meas tran e1 find v(xr1.g) at=205.4u
meas tran e2 find v(xr2.g) at=205.4u
meas tran e3 find v(xr3.g) at=205.4u
meas tran e4 find v(xr4.g) at=205.4u
let end1 = (e1 - 0.3) / supply
let end2 = (e2 - supply / 2) / supply
let end3 = (e3 - supply + 0.3) / supply
let end4 = (e4 - l4) / supply
let gate_end_ratio = end1
if end2 < gate_end_ratio
  let gate_end_ratio = end2
end
if end3 < gate_end_ratio
  let gate_end_ratio = end3
end
if end4 < gate_end_ratio
  let gate_end_ratio = end4
end

* every gate 1 us after the first opening edge
meas tran off_t find v(xt.g) at=81.5u
meas tran off_1 find v(xr1.g) at=81.5u
meas tran off_3 find v(xr3.g) at=81.5u
meas tran off_q find v(xq.g) at=81.5u
let gate_off_v = off_t
if off_1 > gate_off_v
  let gate_off_v = off_1
end
if off_3 > gate_off_v
  let gate_off_v = off_3
end
if off_q > gate_off_v
  let gate_off_v = off_q
end
print gate_off_v
print ron_low_kohm ron_mid_kohm ron_high_kohm ron_vtri_kohm ron_vrefi_kohm series_kohm
* The wells' junctions forward-biased at the edges: TOP below VDD (MP1's drain to its
* n-well) and BOT below VSS (MN1's drain to the substrate), on the three copies written
let forward_top = vecmax(v(vdd) - v(xt.top))
let forward_r3 = vecmax(v(vdd) - v(xr3.top))
let forward_q = vecmax(v(vdd) - v(xq.top))
let well_forward_v = forward_top
if forward_r3 > well_forward_v
  let well_forward_v = forward_r3
end
if forward_q > well_forward_v
  let well_forward_v = forward_q
end
let bot_t = vecmax(-v(xt.bot))
let bot_r3 = vecmax(-v(xr3.bot))
let bot_q = vecmax(-v(xq.bot))
if bot_t > well_forward_v
  let well_forward_v = bot_t
end
if bot_r3 > well_forward_v
  let well_forward_v = bot_r3
end
if bot_q > well_forward_v
  let well_forward_v = bot_q
end
print gate_drive_ratio gate_end_ratio vgs_max_v tracking_ppm charge_fc vtri_v well_forward_v
print charge_low_fc charge_mid_fc charge_high_fc charge_vtri_fc
print held_low_mv held_mid_mv held_high_mv held_vtri_mv
print closing_low_fc closing_mid_fc closing_high_fc closing_vtri_fc
wrdata stress.txt v(vdd) v(ck) v(step) v(in_t) v(out_t) v(xt.ck1) v(xt.ck2) v(xt.ckb) v(xt.ckd) v(xt.ckdb) v(xt.cke) v(xt.ckeb) v(xt.g) v(xt.p) v(xt.top) v(xt.bot) v(xt.y) v(xt.x) v(xt.r) v(in_3) v(out_3) v(xr3.ck1) v(xr3.ck2) v(xr3.ckb) v(xr3.ckd) v(xr3.ckdb) v(xr3.cke) v(xr3.ckeb) v(xr3.g) v(xr3.p) v(xr3.top) v(xr3.bot) v(xr3.y) v(xr3.x) v(xr3.r) v(in_q) v(out_q) v(xq.ck1) v(xq.ck2) v(xq.ckb) v(xq.ckd) v(xq.ckdb) v(xq.cke) v(xq.ckeb) v(xq.g) v(xq.p) v(xq.top) v(xq.bot) v(xq.y) v(xq.x) v(xq.r)
.endc"}
