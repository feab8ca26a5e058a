* two-level conveyor stand-in for the gate offset copy
.subckt leaf D G S VSS offa=0
XN1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XP1 D xp1_gate S S sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=2 mult=2
VXP1OFF xp1_gate G {offa}
.ends

.subckt core X Z VDD VSS rtc=1 offa=0 offb=0
xleaf X Z VDD VSS leaf offa={offa}
XR1 X VDD VSS sky130_fd_pr__res_xhigh_po_1p41 l={14.4 * rtc}
XN2 VDD xn2_gate Z VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5
VXN2OFF xn2_gate X {offb}
.ends

.subckt ccii X Z VDD VSS rtc=1 offa=0 offb=0
xcore X Z VDD VSS core rtc={rtc} offa={offa} offb={offb}
.ends
