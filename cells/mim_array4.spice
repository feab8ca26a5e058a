* mim_array4: cap_mim_m3_1 units of 1 by 1 um weighted 1, 1, 2, 4 and 8 in common centroid, inside 20 shorted dummies, in a p-tap ring
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XC2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XC3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XC4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
.ends
