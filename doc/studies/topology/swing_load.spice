ccii chord gains at the 1 vpp currents of rload_ohm, z into rload_ohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle {rload_ohm}
vmiddle middle 0 0.75
* the full-scale current of 1 vpp at z, read as a node voltage
vfull full 0 {0.5 / rload_ohm}

.control
op
let full = v(full)
set full = "$&full"
set iz_rest = "$&i(vmeter)"

let drive = -$full
set drive = "$&drive"
alter ix dc = $drive
op
let chord_full_down = (i(vmeter) - $iz_rest) / $drive
set chord0 = "$&chord_full_down"
let drive = -$full / 2
set drive = "$&drive"
alter ix dc = $drive
op
let chord_half_down = (i(vmeter) - $iz_rest) / $drive
set chord1 = "$&chord_half_down"
let drive = $full / 2
set drive = "$&drive"
alter ix dc = $drive
op
let chord_half_up = (i(vmeter) - $iz_rest) / $drive
set chord2 = "$&chord_half_up"
let drive = $full
set drive = "$&drive"
alter ix dc = $drive
op
let chord_full_up = (i(vmeter) - $iz_rest) / $drive
set chord3 = "$&chord_full_up"
let z_full_up_v = v(z)

let chords = vector(4)
let chords[0] = $chord0
let chords[1] = $chord1
let chords[2] = $chord2
let chords[3] = $chord3
let load_gain_min = vecmin(chords)
let load_gain_max = vecmax(chords)
let full_ma = 1000 * $full
print full_ma load_gain_min load_gain_max z_full_up_v
.endc
.end
