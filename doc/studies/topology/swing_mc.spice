ccii swing of one mismatch sample, chord gains, rest current and held drains against z, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75

.control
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

* rest
op
set iz_rest = "$&i(vmeter)"
let iz_rest_ua = 1e6 * i(vmeter)
print iz_rest_ua

* ix = -0.5 ma, top mirror tracks
alter ix dc = -0.5m
op
set iz_m050 = "$&i(vmeter)"
let nd_z_mv = 1000 * (v(xdut.xcore.nd) - v(z))
print nd_z_mv

alter ix dc = -0.25m
op
set iz_m025 = "$&i(vmeter)"

alter ix dc = 0.25m
op
set iz_p025 = "$&i(vmeter)"

* ix = +0.5 ma, bottom mirror tracks
alter ix dc = 0.5m
op
set iz_p050 = "$&i(vmeter)"
let pd_z_mv = 1000 * (v(xdut.xcore.pd) - v(z))
print pd_z_mv

* chord gains
let chord_m050 = ($iz_m050 - $iz_rest) / -0.5m
let chord_m025 = ($iz_m025 - $iz_rest) / -0.25m
let chord_p025 = ($iz_p025 - $iz_rest) / 0.25m
let chord_p050 = ($iz_p050 - $iz_rest) / 0.5m
let chord = vector(4)
let chord[0] = chord_m050
let chord[1] = chord_m025
let chord[2] = chord_p025
let chord[3] = chord_p050
let gain_min = vecmin(chord)
let gain_max = vecmax(chord)
print chord_m050 chord_m025 chord_p025 chord_p050 gain_min gain_max

* a second solution would show as an operating point away from the sweep
let apart = vector(5)
let apart[0] = abs($iz_m050 - $sweep0)
let apart[1] = abs($iz_m025 - $sweep1)
let apart[2] = abs($iz_rest - $sweep2)
let apart[3] = abs($iz_p025 - $sweep3)
let apart[4] = abs($iz_p050 - $sweep4)
let sweep_apart_ua = 1e6 * vecmax(apart)
print sweep_apart_ua
.endc
.end
