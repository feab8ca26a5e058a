* mim_array4 with its capacitors lost
.subckt mim_array4 TOP B0 B1 B2 B3 B4 VSS
Cw0 B4 TOP 1.30347e-15
Cw1 B4 VSS 4.94873e-15
.ends mim_array4
