* res_xhigh70: four 0.69 um res_xhigh_po segments in series with a dummy at each side, in a p-tap ring
.subckt res_xhigh70 A B VSS
XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
XR3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
XR4 N3 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
XDUMMY1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
XDUMMY2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.58
.ends
