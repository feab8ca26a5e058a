* mim_array4 with a size that is not a number
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
X0 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=one w=1
.ends mim_array4
