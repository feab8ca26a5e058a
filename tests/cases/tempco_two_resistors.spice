* bias cell with two resistors scaled by rtc
.subckt two VDD VSS rtc=1
XR1 VDD X VSS sky130_fd_pr__res_xhigh_po_1p41 l={8.2*rtc}
XR2 X VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l={4*rtc}
.ends
