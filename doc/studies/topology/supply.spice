ccii supply steps of 5 %, vdd stepped up at 1 us and down at 6 us, z into 1 kohm to 0.75 v
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u {1.05 * vdd} 6u {1.05 * vdd} 6.01u {0.95 * vdd} 11u {0.95 * vdd})
vhigh high 0 {1.05 * vdd}
vlow low 0 {0.95 * vdd}
vy y 0 {vy}
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75

.control
* operating points at the three supplies
op
let nominal = v(vdd)
let high = v(high)
let low = v(low)
let idd_ma_nom = -1000 * i(vsup)
let iz_ua_nom = 1e6 * i(vmeter)
let offset_mv_nom = 1000 * (v(x) - v(y))
print idd_ma_nom iz_ua_nom offset_mv_nom
set nominal = "$&nominal"
set high = "$&high"
set low = "$&low"

alter vsup dc = $high
op
let idd_ma_high = -1000 * i(vsup)
let iz_ua_high = 1e6 * i(vmeter)
let offset_mv_high = 1000 * (v(x) - v(y))
print idd_ma_high iz_ua_high offset_mv_high
set idd_high = "$&idd_ma_high"

alter vsup dc = $low
op
let idd_ma_low = -1000 * i(vsup)
let iz_ua_low = 1e6 * i(vmeter)
let offset_mv_low = 1000 * (v(x) - v(y))
print idd_ma_low iz_ua_low offset_mv_low
set idd_low = "$&idd_ma_low"

* steps, read 100 ns before each hold ends
alter vsup dc = $nominal
tran 10n 11u 0 10n
let supply = -1000 * i(vsup)
let error = 1000 * (v(x) - v(y))
meas tran idd_step_high_ma find supply at = 5.9u
meas tran idd_step_low_ma find supply at = 10.9u
meas tran offset_step_high_mv find error at = 5.9u
meas tran offset_step_low_mv find error at = 10.9u
let idd_ratio_high = idd_step_high_ma / $idd_high
let idd_ratio_low = idd_step_low_ma / $idd_low
print idd_ratio_high idd_ratio_low
.endc
.end
