* res_load1k: one 5.73 um res_xhigh_po segment of about 1 kOhm with a dummy at each side, in a p-tap ring
.subckt res_load1k A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.75
XDUMMY1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.75
XDUMMY2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.75
.ends
