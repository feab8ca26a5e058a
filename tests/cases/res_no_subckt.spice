* res_xhigh70 netlist cut short before its subcircuit
X0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
