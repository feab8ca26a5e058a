* mim_array4 cut short inside its subcircuit
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
X0 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
