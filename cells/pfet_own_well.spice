* pfet_own_well: pfet_01v8_lvt whose n-well is its source, inside an n-well ring on that net
.subckt pfet_own_well D G S
XM D G S S sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=4
.ends
