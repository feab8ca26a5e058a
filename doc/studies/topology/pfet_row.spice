.subckt pfet_row d g s l=1
XM d g s s sky130_fd_pr__pfet_01v8_lvt W=10 L={l}
.ends
