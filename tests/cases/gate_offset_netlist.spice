* two-level conveyor stand-in for the gate offset copy
.subckt leaf D G S VSS
XN1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XP1 D
+ G S S sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=2 mult=2
.ends

.subckt core X Z VDD VSS rtc=1
xleaf X Z VDD VSS leaf
XR1 X VDD VSS sky130_fd_pr__res_xhigh_po_1p41 l={14.4 * rtc}
XN2 VDD X Z VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5
.ends

.subckt ccii X Z VDD VSS rtc=1
xcore X Z VDD VSS core rtc={rtc}
.ends
