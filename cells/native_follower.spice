* native_follower: nfet_03v3_nvt with drain, gate and source out, in a p-tap ring
.subckt native_follower D G S VSS
XM D G S VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=4
.ends
