ccii current gain into the spread of a res_xhigh_po load, ac current into x, z into rload_ohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle {rload_ohm}
vmiddle middle 0 0.75

.control
ac dec 10 10k 1meg
let transfer = mag(i(vmeter))
meas ac gain find transfer at = 100k
.endc
.end
