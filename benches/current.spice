ccii current gain, ac current into x, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75

.control
* iz is taken into z, so a ccii+ gives iz/ix = +1
ac dec 20 10k 10g
let transfer = mag(i(vmeter))
meas ac gain find transfer at = 100k
let edge = gain / sqrt(2)
meas ac bandwidth when transfer = $&edge fall = 1
meas ac highest max transfer from = 100k to = 10g
let bw_mhz = bandwidth / 1e6
let peak_db = db(highest / gain)
if peak_db < 0
  let peak_db = 0
end
let phase = 180 / pi * cph(i(vmeter))
meas ac phase_deg find phase at = 100k
print bw_mhz peak_db
.endc
.end
