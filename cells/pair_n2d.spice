* pair_n2d: nfet_01v8_lvt pair with a shared source, ABBA over BAAB in two rows, in a p-tap ring
.subckt pair_n2d GA GB DA DB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=8
XB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=8
XDUMMY S S S VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=4
.ends
