ccii large-signal conductance at z, z swept from 0.25 to 1.25 v by a source, ix held at five values
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
vz drive 0 0.75
vmeter drive z 0

* gmin stepping can settle on a root at kilovolts, where the xhigh_po body resistance of the kit
* model has turned negative, so the operating point is taken by source stepping instead
.option gminsteps=0

.control
* iz is taken into z, so gz = d(iz)/d(vz) is the conductance the load sees
alter ix dc = -0.5m
dc vz 0.25 1.25 5m
let sweep = v(z)
let vz_first_v = sweep[0]
let vz_last_v = sweep[length(sweep) - 1]
print vz_first_v vz_last_v
let gz = 1e6 * deriv(i(vmeter))
meas dc gz_m050_us min gz
meas dc vz_m050_v min_at gz
set least_m050 = "$&gz_m050_us"
set where_m050 = "$&vz_m050_v"
let first = abs(sweep[0] - 0.25)
let last = abs(sweep[length(sweep) - 1] - 1.25)
set ends0 = "$&first"
set ends1 = "$&last"

alter ix dc = -0.25m
dc vz 0.25 1.25 5m
let sweep = v(z)
let gz = 1e6 * deriv(i(vmeter))
meas dc gz_m025_us min gz
meas dc vz_m025_v min_at gz
set least_m025 = "$&gz_m025_us"
set where_m025 = "$&vz_m025_v"
let first = abs(sweep[0] - 0.25)
let last = abs(sweep[length(sweep) - 1] - 1.25)
set ends2 = "$&first"
set ends3 = "$&last"

alter ix dc = 0
dc vz 0.25 1.25 5m
let sweep = v(z)
let gz = 1e6 * deriv(i(vmeter))
meas dc gz_zero_us min gz
meas dc vz_zero_v min_at gz
set least_zero = "$&gz_zero_us"
set where_zero = "$&vz_zero_v"
let first = abs(sweep[0] - 0.25)
let last = abs(sweep[length(sweep) - 1] - 1.25)
set ends4 = "$&first"
set ends5 = "$&last"

alter ix dc = 0.25m
dc vz 0.25 1.25 5m
let sweep = v(z)
let gz = 1e6 * deriv(i(vmeter))
meas dc gz_p025_us min gz
meas dc vz_p025_v min_at gz
set least_p025 = "$&gz_p025_us"
set where_p025 = "$&vz_p025_v"
let first = abs(sweep[0] - 0.25)
let last = abs(sweep[length(sweep) - 1] - 1.25)
set ends6 = "$&first"
set ends7 = "$&last"

alter ix dc = 0.5m
dc vz 0.25 1.25 5m
let sweep = v(z)
let gz = 1e6 * deriv(i(vmeter))
meas dc gz_p050_us min gz
meas dc vz_p050_v min_at gz
set least_p050 = "$&gz_p050_us"
set where_p050 = "$&vz_p050_v"
let first = abs(sweep[0] - 0.25)
let last = abs(sweep[length(sweep) - 1] - 1.25)
set ends8 = "$&first"
set ends9 = "$&last"

* sweep ends, every run
let ends = vector(10)
let ends[0] = $ends0
let ends[1] = $ends1
let ends[2] = $ends2
let ends[3] = $ends3
let ends[4] = $ends4
let ends[5] = $ends5
let ends[6] = $ends6
let ends[7] = $ends7
let ends[8] = $ends8
let ends[9] = $ends9
let sweep_ends_mv = 1000 * vecmax(ends)
print sweep_ends_mv
if sweep_ends_mv > 1e-3
  echo Error: a z sweep does not run from 0.25 to 1.25 v
end

* least over the five currents
let least = vector(5)
let least[0] = $least_m050
let least[1] = $least_m025
let least[2] = $least_zero
let least[3] = $least_p025
let least[4] = $least_p050
let where = vector(5)
let where[0] = $where_m050
let where[1] = $where_m025
let where[2] = $where_zero
let where[3] = $where_p025
let where[4] = $where_p050
let gz_min_us = least[0]
let gz_min_vz_v = where[0]
let k = 1
while k < 5
  if least[k] < gz_min_us
    let gz_min_us = least[k]
    let gz_min_vz_v = where[k]
  end
  let k = k + 1
end
print gz_min_us gz_min_vz_v

* largest load that keeps the total conductance at z positive
* a conductance that never goes negative leaves no limit, printed as 1e6 kohm
let rload_max_kohm = 1e6
if gz_min_us < 0
  let rload_max_kohm = 1000 / abs(gz_min_us)
end
print rload_max_kohm
.endc
.end
