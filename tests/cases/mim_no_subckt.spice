* mim_array4 netlist cut short before its subcircuit
X0 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
