* nfet units of 4 um length with their gate at {gate} V and a current forced into the drains
.lib "{library}" {section}
.temp {temp}
VG g 0 {gate}
ID 0 d {current}
{device}
.control
op
let vds = v(d)
let gm = {units} * @m.xprobe0.msky130_fd_pr__nfet_01v8[gm]
let gds = {units} * @m.xprobe0.msky130_fd_pr__nfet_01v8[gds]
print vds gm gds
.endc
.end
