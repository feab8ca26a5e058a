* nmos source follower on a fixed current, whose source moves with a gate offset
.subckt follower G S VDD VSS
M1 VDD G S VSS nch W=10u L=1u
.ends

.subckt ccii G S VDD VSS
xfollower G S VDD VSS follower
.ends
