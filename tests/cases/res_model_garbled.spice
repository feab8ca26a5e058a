* res_xhigh_po model with an expression that cannot be read
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rhead = {188.2/(w+1.41}
+ rbody = {2000*l/w}
rbody r0 r1 r = {rbody}
.ends sky130_fd_pr__res_xhigh_po
