* mim_array4 with the plates of B4 the wrong way round
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
X0 B4 TOP sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 B4 TOP sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends mim_array4
