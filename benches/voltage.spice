ccii voltage gain vx/vy, ac at y, x into 1 kohm to 0.8 v, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 dc 0.8 ac 1
xdut x y z vdd 0 ccii
rsource x held 1k
vheld held 0 0.8
rload z middle 1k
vmiddle middle 0 0.75

.control
ac dec 20 10k 10g
let transfer = mag(v(x) / v(y))
meas ac gain find transfer at = 100k
let edge = gain / sqrt(2)
meas ac bandwidth when transfer = $&edge fall = 1
let bw_mhz = bandwidth / 1e6
print bw_mhz
.endc
.end
