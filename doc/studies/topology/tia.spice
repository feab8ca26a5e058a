ccii transimpedance, ac current into x, 1 kohm and 0.5 pf at z to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1k
cload z middle 0.5p
vmiddle middle 0 0.75

.control
ac dec 20 10k 10g
let transfer = mag(v(z))
meas ac zt_ohm find transfer at = 100k
let edge = zt_ohm / sqrt(2)
meas ac bandwidth when transfer = $&edge fall = 1
let bw_mhz = bandwidth / 1e6
let zt_kohm = zt_ohm / 1e3
print bw_mhz zt_kohm
.endc
.end
