* res_xhigh70 with its resistors lost
.subckt res_xhigh70 A B VSS
Cw0 A VSS 1e-15
Cw1 B VSS 1e-15
.ends res_xhigh70
