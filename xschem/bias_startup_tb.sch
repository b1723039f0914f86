v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -200 0 0 0 {name=VDDF value="PWL(0 0 10u \{vdd\})" savecurrent=false}
N -200 -30 -200 -200 {}
N -200 -200 900 -200 {}
C {devices/lab_wire.sym} -160 -200 0 0 {name=l1 sig_type=std_logic lab=vddf}
N -200 30 -200 160 {}
N -200 160 900 160 {}
N -240 160 -200 160 {}
C {devices/lab_pin.sym} -240 160 0 0 {name=l2 sig_type=std_logic lab=0}
C {bias_core.sym} 800 0 0 0 {name=xcore_f}
N 800 -100 800 -200 {}
N 800 100 800 160 {}
N 900 -60 920 -60 {}
C {devices/noconn.sym} 920 -60 0 1 {name=nc1}
N 900 -20 920 -20 {}
C {devices/noconn.sym} 920 -20 0 1 {name=nc2}
N 900 20 920 20 {}
C {devices/noconn.sym} 920 20 0 1 {name=nc3}
N 900 60 920 60 {}
C {devices/noconn.sym} 920 60 0 1 {name=nc4}
C {bias_startup.sym} 0 0 0 0 {name=xstart_f}
N 0 -80 0 -200 {}
N 0 80 0 160 {}
N 80 20 700 20 {}
C {devices/lab_wire.sym} 560 20 0 0 {name=l3 sig_type=std_logic lab=vbnf}
C {devices/ammeter.sym} 150 -20 1 0 {name=VSUF savecurrent=false}
N 80 -20 120 -20 {}
C {devices/lab_wire.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=injf}
N 180 -20 260 -20 {}
N 260 -20 380 -20 {}
N 380 -20 700 -20 {}
C {devices/lab_wire.sym} 600 -20 0 0 {name=l5 sig_type=std_logic lab=vbpf}
C {devices/capa.sym} 260 -110 0 0 {name=CVBPF value=1p footprint=1206 device=capacitor m=1}
N 260 -140 260 -200 {}
N 260 -80 260 -20 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MSENSEF
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -100 380 -20 {}
N 420 -100 420 -130 {}
N 420 -70 420 -50 {}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 560 -100 0 0 {name=VDDSF value="PWL(0 0 10u \{vdd\})" savecurrent=false}
N 560 -130 560 -160 {}
N 560 -160 420 -160 {}
N 420 -160 420 -130 {}
C {devices/lab_wire.sym} 440 -160 0 0 {name=l7 sig_type=std_logic lab=vddsf}
N 560 -70 560 -50 {}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 600 0 0 {name=VDDS value="PWL(0 0 1m \{vdd\})" savecurrent=false}
N -200 570 -200 400 {}
N -200 400 900 400 {}
C {devices/lab_wire.sym} -160 400 0 0 {name=l9 sig_type=std_logic lab=vdds}
N -200 630 -200 760 {}
N -200 760 900 760 {}
N -240 760 -200 760 {}
C {devices/lab_pin.sym} -240 760 0 0 {name=l10 sig_type=std_logic lab=0}
C {bias_core.sym} 800 600 0 0 {name=xcore_s}
N 800 500 800 400 {}
N 800 700 800 760 {}
N 900 540 920 540 {}
C {devices/noconn.sym} 920 540 0 1 {name=nc5}
N 900 580 920 580 {}
C {devices/noconn.sym} 920 580 0 1 {name=nc6}
N 900 620 920 620 {}
C {devices/noconn.sym} 920 620 0 1 {name=nc7}
N 900 660 920 660 {}
C {devices/noconn.sym} 920 660 0 1 {name=nc8}
C {bias_startup.sym} 0 600 0 0 {name=xstart_s}
N 0 520 0 400 {}
N 0 680 0 760 {}
N 80 620 700 620 {}
C {devices/lab_wire.sym} 560 620 0 0 {name=l11 sig_type=std_logic lab=vbns}
C {devices/ammeter.sym} 150 580 1 0 {name=VSUS savecurrent=false}
N 80 580 120 580 {}
C {devices/lab_wire.sym} 90 580 0 0 {name=l12 sig_type=std_logic lab=injs}
N 180 580 260 580 {}
N 260 580 380 580 {}
N 380 580 700 580 {}
C {devices/lab_wire.sym} 600 580 0 0 {name=l13 sig_type=std_logic lab=vbps}
C {devices/capa.sym} 260 490 0 0 {name=CVBPS value=1p footprint=1206 device=capacitor m=1}
N 260 460 260 400 {}
N 260 520 260 580 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MSENSES
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 500 380 580 {}
N 420 500 420 470 {}
N 420 530 420 550 {}
C {devices/lab_pin.sym} 420 550 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} 560 500 0 0 {name=VDDSS value="PWL(0 0 1m \{vdd\})" savecurrent=false}
N 560 470 560 440 {}
N 560 440 420 440 {}
N 420 440 420 470 {}
C {devices/lab_wire.sym} 440 440 0 0 {name=l15 sig_type=std_logic lab=vddss}
N 560 530 560 550 {}
C {devices/lab_pin.sym} 560 550 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 1200 0 0 {name=VDDX value="\{vdd\}" savecurrent=false}
N -200 1170 -200 1000 {}
N -200 1000 900 1000 {}
C {devices/lab_wire.sym} -160 1000 0 0 {name=l17 sig_type=std_logic lab=vddx}
N -200 1230 -200 1360 {}
N -200 1360 900 1360 {}
N -240 1360 -200 1360 {}
C {devices/lab_pin.sym} -240 1360 0 0 {name=l18 sig_type=std_logic lab=0}
C {bias_core.sym} 800 1200 0 0 {name=xcore_x}
N 800 1100 800 1000 {}
N 800 1300 800 1360 {}
N 900 1140 920 1140 {}
C {devices/noconn.sym} 920 1140 0 1 {name=nc9}
N 900 1180 920 1180 {}
C {devices/noconn.sym} 920 1180 0 1 {name=nc10}
N 900 1220 920 1220 {}
C {devices/noconn.sym} 920 1220 0 1 {name=nc11}
N 900 1260 920 1260 {}
C {devices/noconn.sym} 920 1260 0 1 {name=nc12}
N 700 1220 680 1220 {}
C {devices/noconn.sym} 680 1220 0 1 {name=nc13}
C {devices/isource.sym} 160 1240 0 0 {name=IFORCE value="PULSE(2u 0 5u 1n 1n 2m 4m)"}
N 160 1210 160 1180 {}
N 160 1270 160 1360 {}
N 160 1180 260 1180 {}
N 260 1180 380 1180 {}
N 380 1180 700 1180 {}
C {devices/lab_wire.sym} 600 1180 0 0 {name=l19 sig_type=std_logic lab=vbpx}
C {devices/capa.sym} 260 1090 0 0 {name=CVBPX value=1p footprint=1206 device=capacitor m=1}
N 260 1060 260 1000 {}
N 260 1120 260 1180 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MSENSEX
W=tcleval($::bias_sources_w)
L=tcleval($::bias_sources_l)
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 1100 380 1180 {}
N 420 1100 420 1070 {}
N 420 1130 420 1150 {}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 560 1100 0 0 {name=VDDSX value="\{vdd\}" savecurrent=false}
N 560 1070 560 1040 {}
N 560 1040 420 1040 {}
N 420 1040 420 1070 {}
C {devices/lab_wire.sym} 440 1040 0 0 {name=l21 sig_type=std_logic lab=vddsx}
N 560 1130 560 1150 {}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l22 sig_type=std_logic lab=0}
T {Fast ramp, VDD from 0 to vdd in 10 us} -240 -300 0 0 0.4 0.4 {}
T {Slow ramp, VDD from 0 to vdd in 1 ms} -240 300 0 0 0.4 0.4 {}
T {Forced, no start-up circuit. IFORCE pulls VBP down for 5 us and then opens,
so the core settles at the current of its conducting state.} -240 900 0 0 0.4 0.4 {}
T {CVBP stands for the gates on VBP in the OTA, its tail and sources
(8 units of 4/4 um), tied to VDD.} 1000 -300 0 0 0.3 0.3 {}
T {Each MSENSE is one unit of the bias sources on its own supply
(VDDSF, VDDSS, VDDSX), whose current is the reference current per unit.} 1000 -230 0 0 0.3 0.3 {}
C {devices/code_shown.sym} 1000 -100 0 0 {name=MEASURE
only_toplevel=false
value=".param vdd=1.8

* Trapezoidal integration rings in the supplies' currents after the ramp's corner,
* which reads as a current still settling a millisecond later, so gear is used.
.options method=gear
.control
tran 0.1u 1.3m
let last = length(time) - 1
let forced = -i(vddsx)
let reference = forced[last]
let current_na = 1e9 * reference
print current_na

* final current and start-up branch of each ramp against the forced run
let fast = -i(vddsf)
let slow = -i(vddss)
let branch_fast = i(vsuf)
let branch_slow = i(vsus)
let error_fast_pct = 100 * abs(fast[last] - reference) / reference
print error_fast_pct
let error_slow_pct = 100 * abs(slow[last] - reference) / reference
print error_slow_pct
let branch_fast_pct = 100 * abs(branch_fast[last]) / reference
print branch_fast_pct
let branch_slow_pct = 100 * abs(branch_slow[last]) / reference
print branch_slow_pct

* Delay from VDD at 1.619 V to the last point outside 10 % of the forced
* current. It is left out when a ramp never reaches 1.619 V or ends outside.
let ramped_fast = v(vddf) ge 1.619
let ramped_slow = v(vdds) ge 1.619
let outside_fast = abs(fast - reference) gt 0.1 * reference
let outside_slow = abs(slow - reference) gt 0.1 * reference
if vecmax(ramped_fast) eq 0
  echo the fast ramp never reaches 1.619 V
else
  if outside_fast[last] eq 1
    echo the fast ramp ends more than 10 % away from the forced current
  else
    let start_fast = vecmin(ramped_fast * time + (1 - ramped_fast) * 1)
    let delay_fast = vecmax(outside_fast * time) - start_fast
    let delay_fast_us = 1e6 * (delay_fast + abs(delay_fast)) / 2
    print delay_fast_us
  end
end
if vecmax(ramped_slow) eq 0
  echo the slow ramp never reaches 1.619 V
else
  if outside_slow[last] eq 1
    echo the slow ramp ends more than 10 % away from the forced current
  else
    let start_slow = vecmin(ramped_slow * time + (1 - ramped_slow) * 1)
    let delay_slow = vecmax(outside_slow * time) - start_slow
    let delay_slow_us = 1e6 * (delay_slow + abs(delay_slow)) / 2
    print delay_slow_us
  end
end
.endc"}
