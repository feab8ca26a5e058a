* bias cell whose resistor length ignores rtc
.subckt fixed VDD VSS rtc=1
XR1 VDD VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.2
.ends
