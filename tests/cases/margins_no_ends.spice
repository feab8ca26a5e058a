* a subcircuit without its end
.subckt top A B VDD VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
