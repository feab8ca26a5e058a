* mirror_n12: 1:2 nfet_01v8_lvt mirror in a p-tap ring
.subckt mirror_n12 IN OUT VSS
XIN IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2
XOUT OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2
.ends
