ccii port impedances, each port driven in turn with the others held
vsup vdd 0 {vdd}
vy y 0 dc 0.8 ac 0
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii
vz z middle dc 0 ac 0
vmiddle middle 0 0.75

.control
* x driven by current, y and z held
ac lin 1 1meg 1meg
let rx_ohm = mag(v(x))
let rx_deg = 180 / pi * ph(v(x))
print rx_ohm rx_deg

* y driven by voltage, x open
alter @ix[acmag] = 0
alter @vy[acmag] = 1
ac lin 1 1meg 1meg
let ry_kohm = 1 / mag(i(vy)) / 1e3
print ry_kohm

* z driven by voltage, x open
alter @vy[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 100k 100k
let rz_kohm = 1 / mag(i(vz)) / 1e3
print rz_kohm
.endc
.end
