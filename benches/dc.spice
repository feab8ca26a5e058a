ccii offset and supply current, y at 0.8 v, x open, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 0.8
xdut x y z vdd 0 ccii
rload z middle 1k
vmiddle middle 0 0.75

.control
op
let offset_mv = 1000 * (v(x) - v(y))
let idd_ma = -1000 * i(vsup)
print offset_mv idd_ma
.endc
.end
