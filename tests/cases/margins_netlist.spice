* netlist of a two-level cell for the margin walk
.subckt leaf A B VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
.subckt core A B VDD VSS
xleaf A B VSS leaf
XP1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=2 mult=2
XN2 B
+ A VSS VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5
.ends
.subckt top A B VDD VSS
xcore A B VDD VSS core
.ends
