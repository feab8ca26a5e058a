ccii small-signal bandwidths at the four swing points, z into 1 kohm to 0.75 v, then with 0.5 pf across it
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle 1k
cload load middle 0.5p
vmiddle middle 0 0.75

.control
* ix = -0.5 ma
alter ix dc = -0.5m
alter cload = 1e-18
ac dec 20 100k 2g
let transfer = mag(i(vmeter))
meas ac flat_m050 find transfer at = 100k
let edge = flat_m050 / sqrt(2)
meas ac corner_m050 when transfer = $&edge fall = 1
let bw_m050_mhz = corner_m050 / 1e6
print bw_m050_mhz
set bw_m050 = "$&corner_m050"
alter cload = 0.5p
ac dec 20 100k 2g
let zt = mag(v(z))
meas ac zflat_m050 find zt at = 100k
let zedge = zflat_m050 / sqrt(2)
meas ac zcorner_m050 when zt = $&zedge fall = 1
let tbw_m050_mhz = zcorner_m050 / 1e6
print tbw_m050_mhz
set tbw_m050 = "$&zcorner_m050"

* ix = -0.25 ma
alter ix dc = -0.25m
alter cload = 1e-18
ac dec 20 100k 2g
let transfer = mag(i(vmeter))
meas ac flat_m025 find transfer at = 100k
let edge = flat_m025 / sqrt(2)
meas ac corner_m025 when transfer = $&edge fall = 1
let bw_m025_mhz = corner_m025 / 1e6
print bw_m025_mhz
set bw_m025 = "$&corner_m025"
alter cload = 0.5p
ac dec 20 100k 2g
let zt = mag(v(z))
meas ac zflat_m025 find zt at = 100k
let zedge = zflat_m025 / sqrt(2)
meas ac zcorner_m025 when zt = $&zedge fall = 1
let tbw_m025_mhz = zcorner_m025 / 1e6
print tbw_m025_mhz
set tbw_m025 = "$&zcorner_m025"

* ix = +0.25 ma
alter ix dc = 0.25m
alter cload = 1e-18
ac dec 20 100k 2g
let transfer = mag(i(vmeter))
meas ac flat_p025 find transfer at = 100k
let edge = flat_p025 / sqrt(2)
meas ac corner_p025 when transfer = $&edge fall = 1
let bw_p025_mhz = corner_p025 / 1e6
print bw_p025_mhz
set bw_p025 = "$&corner_p025"
alter cload = 0.5p
ac dec 20 100k 2g
let zt = mag(v(z))
meas ac zflat_p025 find zt at = 100k
let zedge = zflat_p025 / sqrt(2)
meas ac zcorner_p025 when zt = $&zedge fall = 1
let tbw_p025_mhz = zcorner_p025 / 1e6
print tbw_p025_mhz
set tbw_p025 = "$&zcorner_p025"

* ix = +0.5 ma
alter ix dc = 0.5m
alter cload = 1e-18
ac dec 20 100k 2g
let transfer = mag(i(vmeter))
meas ac flat_p050 find transfer at = 100k
let edge = flat_p050 / sqrt(2)
meas ac corner_p050 when transfer = $&edge fall = 1
let bw_p050_mhz = corner_p050 / 1e6
print bw_p050_mhz
set bw_p050 = "$&corner_p050"
alter cload = 0.5p
ac dec 20 100k 2g
let zt = mag(v(z))
meas ac zflat_p050 find zt at = 100k
let zedge = zflat_p050 / sqrt(2)
meas ac zcorner_p050 when zt = $&zedge fall = 1
let tbw_p050_mhz = zcorner_p050 / 1e6
print tbw_p050_mhz
set tbw_p050 = "$&zcorner_p050"

let widths = vector(4)
let widths[0] = $bw_m050
let widths[1] = $bw_m025
let widths[2] = $bw_p025
let widths[3] = $bw_p050
let bw_least_mhz = vecmin(widths) / 1e6
let widths[0] = $tbw_m050
let widths[1] = $tbw_m025
let widths[2] = $tbw_p025
let widths[3] = $tbw_p050
let tbw_least_mhz = vecmin(widths) / 1e6
print bw_least_mhz tbw_least_mhz
.endc
.end
