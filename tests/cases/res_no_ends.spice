* res_xhigh70 whose subcircuit never closes
.subckt res_xhigh70 A B VSS
X0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
