* res_xhigh_po model without its head resistance
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.0592}
+ weff = {w-0.056}
+ rbody = {2000*leff/weff}
rbody r0 r1 r = {rbody}
.ends sky130_fd_pr__res_xhigh_po
