* pair_p50: pfet_01v8_lvt pair in ABBA order with a shared source, in an n-well ring
.subckt pair_p50 GA GB DA DB S VDD
XA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 m=8
XB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 m=8
XDUMMY S S S VDD sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 m=2
.ends
