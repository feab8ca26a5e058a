ccii port impedances, each port driven in turn with the others held
vsup vdd 0 {vdd}
vy y 0 dc {vy} ac 0
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii rtc={rtc}
vz z middle dc 0 ac 0
vmiddle middle 0 0.75

.control
* x driven by current, y and z held
ac dec 10 100k 1meg
let impedance = mag(v(x))
let rx_ohm = impedance[length(impedance) - 1]
print rx_ohm

* y driven by voltage, x open
alter @ix[acmag] = 0
alter @vy[acmag] = 1
ac dec 10 100k 1meg
let impedance = 1 / mag(i(vy))
let ry_kohm = impedance[length(impedance) - 1] / 1e3
print ry_kohm

* z driven by voltage, x open
alter @vy[acmag] = 0
alter @vz[acmag] = 1
ac dec 10 100k 1meg
let impedance = 1 / mag(i(vz))
let rz_kohm = impedance[0] / 1e3
print rz_kohm
.endc
.end
