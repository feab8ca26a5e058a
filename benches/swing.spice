ccii full swing, ix from -0.5 ma to 0.5 ma, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75

.control
* iz is taken into z, so a ccii+ gives iz = ix
dc ix -0.5m 0.5m 0.25m
let sweep = i(vmeter)
let swept = sweep[0]
set sweep0 = "$&swept"
let swept = sweep[1]
set sweep1 = "$&swept"
let swept = sweep[2]
set sweep2 = "$&swept"
let swept = sweep[3]
set sweep3 = "$&swept"
let swept = sweep[4]
set sweep4 = "$&swept"

* ix = -0.5m
alter ix dc = -0.5m
op
set iz_m050 = "$&i(vmeter)"
let error = v(x) - v(y)
set error_m050 = "$&error"
ac dec 1 100k 1meg
let transfer = mag(i(vmeter))
let impedance = mag(v(x))
let ss_m050 = transfer[0]
let rx_m050 = impedance[1]
print ss_m050 rx_m050
set rx_m050 = "$&rx_m050"

* ix = -0.25m
alter ix dc = -0.25m
op
set iz_m025 = "$&i(vmeter)"
let error = v(x) - v(y)
set error_m025 = "$&error"
ac dec 1 100k 1meg
let transfer = mag(i(vmeter))
let impedance = mag(v(x))
let ss_m025 = transfer[0]
let rx_m025 = impedance[1]
print ss_m025 rx_m025
set rx_m025 = "$&rx_m025"

* ix = 0
alter ix dc = 0
op
set iz_zero = "$&i(vmeter)"
let error = v(x) - v(y)
set error_zero = "$&error"

* ix = 0.25m
alter ix dc = 0.25m
op
set iz_p025 = "$&i(vmeter)"
let error = v(x) - v(y)
set error_p025 = "$&error"
ac dec 1 100k 1meg
let transfer = mag(i(vmeter))
let impedance = mag(v(x))
let ss_p025 = transfer[0]
let rx_p025 = impedance[1]
print ss_p025 rx_p025
set rx_p025 = "$&rx_p025"

* ix = 0.5m
alter ix dc = 0.5m
op
set iz_p050 = "$&i(vmeter)"
let error = v(x) - v(y)
set error_p050 = "$&error"
ac dec 1 100k 1meg
let transfer = mag(i(vmeter))
let impedance = mag(v(x))
let ss_p050 = transfer[0]
let rx_p050 = impedance[1]
print ss_p050 rx_p050
set rx_p050 = "$&rx_p050"

* chord gains, x error and the largest x resistance
let chord = vector(4)
let chord[0] = ($iz_m050 - $iz_zero) / -0.5m
let chord[1] = ($iz_m025 - $iz_zero) / -0.25m
let chord[2] = ($iz_p025 - $iz_zero) / 0.25m
let chord[3] = ($iz_p050 - $iz_zero) / 0.5m
let gain_min = vecmin(chord)
let gain_max = vecmax(chord)
print gain_min gain_max
let dvx_m050_mv = 1000 * ($error_m050 - $error_zero)
let dvx_m025_mv = 1000 * ($error_m025 - $error_zero)
let dvx_p025_mv = 1000 * ($error_p025 - $error_zero)
let dvx_p050_mv = 1000 * ($error_p050 - $error_zero)
print dvx_m050_mv dvx_m025_mv dvx_p025_mv dvx_p050_mv
let impedances = vector(4)
let impedances[0] = $rx_m050
let impedances[1] = $rx_m025
let impedances[2] = $rx_p025
let impedances[3] = $rx_p050
let rx_ohm = vecmax(impedances)
print rx_ohm

* a second solution would show as an operating point away from the sweep
let apart = vector(5)
let apart[0] = abs($iz_m050 - $sweep0)
let apart[1] = abs($iz_m025 - $sweep1)
let apart[2] = abs($iz_zero - $sweep2)
let apart[3] = abs($iz_p025 - $sweep3)
let apart[4] = abs($iz_p050 - $sweep4)
let sweep_apart_ua = 1e6 * vecmax(apart)
print sweep_apart_ua
.endc
.end
