* mim_array4 with a line that is neither a capacitor nor a MIM device
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
X0 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R0 TOP B4 1k
.ends mim_array4
