* res_xhigh_po model whose body card lacks tc2
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody = {2000*l/w}
rbody r0 r1 resbody r = {rbody}
.model resbody r tc1 = -2.47e-3 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
