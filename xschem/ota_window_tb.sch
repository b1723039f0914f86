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
C {devices/vsource.sym} 120 0 0 0 {name=VDDC value=\{vdd\}}
N 120 -30 120 -50 {}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l3 sig_type=std_logic lab=vddc}
N 120 30 120 50 {}
C {devices/lab_pin.sym} 120 50 0 0 {name=l4 sig_type=std_logic lab=0}
T {The bias block on VDD biases the OTA on VDDC.
Each output drives its own auxiliary gate.} -60 -300 0 0 0.4 0.4 {}
C {bias.sym} 400 0 0 0 {name=xbias}
N 400 -100 400 -130 {}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 400 100 400 130 {}
C {devices/lab_pin.sym} 400 130 0 0 {name=l6 sig_type=std_logic lab=0}
N 500 30 540 30 {}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vrefi}
N 500 -60 560 -60 {}
N 560 -60 560 60 {}
N 560 60 800 60 {}
N 500 -30 580 -30 {}
N 580 -30 580 80 {}
N 580 80 800 80 {}
N 500 0 600 0 {}
N 600 0 600 100 {}
N 600 100 800 100 {}
N 500 60 520 60 {}
N 520 60 520 160 {}
N 520 160 760 160 {}
N 760 160 760 40 {}
N 760 40 800 40 {}
C {devices/lab_wire.sym} 700 60 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 700 80 0 0 {name=l15 sig_type=std_logic lab=vbnc}
C {devices/lab_wire.sym} 700 100 0 0 {name=l16 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} 640 160 0 0 {name=l17 sig_type=std_logic lab=vtri}
C {devices/vsource.sym} 680 -40 0 0 {name=VCMW value=0}
N 680 -70 680 -80 {}
N 680 -80 800 -80 {}
N 780 -80 780 -60 {}
N 780 -60 800 -60 {}
N 680 -10 680 10 {}
C {devices/lab_pin.sym} 680 10 0 0 {name=l8 sig_type=std_logic lab=0}
C {ota.sym} 900 0 0 0 {name=xotaw}
N 900 -140 900 -160 {}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l9 sig_type=std_logic lab=vddc}
N 900 140 900 170 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l10 sig_type=std_logic lab=0}
N 1000 -20 1040 -20 {}
N 1040 -20 1040 -180 {}
N 1040 -180 760 -180 {}
N 760 -180 760 -20 {}
N 760 -20 800 -20 {}
C {devices/lab_wire.sym} 1040 -100 0 1 {name=l11 sig_type=std_logic lab=outpw}
N 1000 20 1060 20 {}
N 1060 20 1060 -200 {}
N 1060 -200 740 -200 {}
N 740 -200 740 0 {}
N 740 0 800 0 {}
C {devices/lab_wire.sym} 1060 -100 0 0 {name=l12 sig_type=std_logic lab=outnw}
C {devices/lab_wire.sym} 700 -80 0 0 {name=l13 sig_type=std_logic lab=cmw}
T {VREFI window, DC sweep of VCMW, the common mode at both inputs} 560 -300 0 0 0.4 0.4 {}
C {devices/code_shown.sym} 1200 -200 0 0 {name=MEASURE
only_toplevel=false
value=".param vdd=1.8
.control
* VREFI of the bias block
op
set op_plot = $curplot
let vrefi = v(vrefi)
print vrefi

* The window edges are taken only where the sweep brackets them. A figure
* that lies outside 0 V to 1.4 V is left out rather than printed wrong.
dc vcmw 0 1.4 0.02
let tail_sd = v(vddc) - v(xotaw.tail)
let pair_sd1 = v(xotaw.tail) - v(xotaw.d1)
let pair_sd2 = v(xotaw.tail) - v(xotaw.d2)
let pair_sd = (pair_sd1 + pair_sd2 - abs(pair_sd1 - pair_sd2)) / 2
let last = length(tail_sd) - 1
let found = 0
if tail_sd[0] lt 0.15
  echo no VREFI window, the tail is below 0.15 V at 0 V common mode
else
  if tail_sd[last] ge 0.15
    echo vrefi_max lies above the 1.4 V sweep
  else
    meas dc vrefi_max when tail_sd=0.15 fall=last
    let found = found + 1
  end
end
if pair_sd[0] ge 0.15
  echo vrefi_min = 0
  let vrefi_min = 0
  let found = found + 1
else
  if pair_sd[last] lt 0.15
    echo no VREFI window, the input pair is below 0.15 V across the sweep
  else
    meas dc vrefi_min when pair_sd=0.15 rise=last
    let found = found + 1
  end
end

* margin of the bias cell's VREFI, only inside a window found at both edges
if found eq 2
  let above_min = \{$op_plot\}.vrefi - vrefi_min
  let below_max = vrefi_max - \{$op_plot\}.vrefi
  let vrefi_margin = (above_min + below_max - abs(above_min - below_max)) / 2
  print vrefi_margin
end
.endc"}
