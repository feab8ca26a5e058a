ccii large-signal conductance at z, z ramped slowly through 0.25 to 1.25 v by a source, ix held at five values
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
vz drive 0 dc 0.2 pwl(0 0.2 10u 0.2 230u 1.3 240u 1.3)
vmeter drive z 0

.control
* in hsa mode ngspice solves every point of a dc sweep from scratch, and single points of a swept
* v(z) came back on another root, so z is ramped in a transient, which follows the circuit from one
* point to the next. at 1 v in 200 us the current into the capacitance at z is about 1 na and
* constant, so d(iz)/dt times 200 us is the conductance.

* ix = -0.5 ma
alter ix dc = -0.5m
tran 0.5u 240u
linearize i(vmeter) v(z)
let gz = 1e6 * deriv(i(vmeter)) * 200u
meas tran gz_m050_us min gz from = 20u to = 220u
meas tran at_m050 min_at gz from = 20u to = 220u
let vz_m050_v = 0.25 + (at_m050 - 20u) / 200u
print vz_m050_v
set least_m050 = "$&gz_m050_us"
set where_m050 = "$&vz_m050_v"

* ix = -0.25 ma
alter ix dc = -0.25m
tran 0.5u 240u
linearize i(vmeter) v(z)
let gz = 1e6 * deriv(i(vmeter)) * 200u
meas tran gz_m025_us min gz from = 20u to = 220u
meas tran at_m025 min_at gz from = 20u to = 220u
let vz_m025_v = 0.25 + (at_m025 - 20u) / 200u
print vz_m025_v
set least_m025 = "$&gz_m025_us"
set where_m025 = "$&vz_m025_v"

* ix = 0
alter ix dc = 0
tran 0.5u 240u
linearize i(vmeter) v(z)
let gz = 1e6 * deriv(i(vmeter)) * 200u
meas tran gz_zero_us min gz from = 20u to = 220u
meas tran at_zero min_at gz from = 20u to = 220u
let vz_zero_v = 0.25 + (at_zero - 20u) / 200u
print vz_zero_v
set least_zero = "$&gz_zero_us"
set where_zero = "$&vz_zero_v"
meas tran start_zero find v(z) at = 20u
meas tran stop_zero find v(z) at = 220u
set start = "$&start_zero"
set stop = "$&stop_zero"

* ix = +0.25 ma
alter ix dc = 0.25m
tran 0.5u 240u
linearize i(vmeter) v(z)
let gz = 1e6 * deriv(i(vmeter)) * 200u
meas tran gz_p025_us min gz from = 20u to = 220u
meas tran at_p025 min_at gz from = 20u to = 220u
let vz_p025_v = 0.25 + (at_p025 - 20u) / 200u
print vz_p025_v
set least_p025 = "$&gz_p025_us"
set where_p025 = "$&vz_p025_v"

* ix = +0.5 ma
alter ix dc = 0.5m
tran 0.5u 240u
linearize i(vmeter) v(z)
let gz = 1e6 * deriv(i(vmeter)) * 200u
meas tran gz_p050_us min gz from = 20u to = 220u
meas tran at_p050 min_at gz from = 20u to = 220u
let vz_p050_v = 0.25 + (at_p050 - 20u) / 200u
print vz_p050_v
set least_p050 = "$&gz_p050_us"
set where_p050 = "$&vz_p050_v"

* the window that the minima are taken from must span 0.25 to 1.25 v
let ends = vector(2)
let ends[0] = abs($start - 0.25)
let ends[1] = abs($stop - 1.25)
let sweep_ends_mv = 1000 * vecmax(ends)
print sweep_ends_mv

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
let gz_min_us = vecmin(least)
let k = 0
let gz_min_vz_v = where[0]
while k < 5
  if least[k] = gz_min_us
    let gz_min_vz_v = where[k]
  end
  let k = k + 1
end

* the largest load for which the total conductance at z stays positive, with a fixed 1e6 kohm
* when the conductance is positive everywhere
if gz_min_us < 0
  let rload_max_kohm = 1000 / abs(gz_min_us)
else
  let rload_max_kohm = 1e6
end
print gz_min_us gz_min_vz_v rload_max_kohm
.endc
.end
