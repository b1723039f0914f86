* poly resistors at -40, 27 and 125 C, one kit section
.lib "{library}" {section}

vhigh high 0 1
xhigh high 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
vxhigh xhigh 0 1
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100

.control
compose temperatures values -40 27 125
let index = 0
foreach label m40 27 125
  let now = temperatures[index]
  option temp=$&now
  op
  let high = -1/i(vhigh)
  let xhigh = -1/i(vxhigh)
  echo high_po_$label = $&high
  echo xhigh_po_$label = $&xhigh
  let index = index + 1
end
.endc

.end
