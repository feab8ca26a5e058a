* mirror_ncas: 1:1 nfet_01v8_lvt mirror of two units a side with stacked cascodes, in a p-tap ring
.subckt mirror_ncas IN OUT VC VSS
XIN MID_IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XOUT MID_OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XCASIN IN VC MID_IN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XCASOUT OUT VC MID_OUT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2
.ends
