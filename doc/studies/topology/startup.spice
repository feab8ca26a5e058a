ccii start-up, vdd ramped from 0 v in ramp_us and held for 10 us
vsup vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vy y 0 {vy}
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75
vend end 0 {(ramp_us + 10) * 1u}
vstop stop 0 {(ramp_us + 10.1) * 1u}

.control
op
let idd_op = -i(vsup)
let reading = v(end)
let stop = v(stop)
set idd_op = "$&idd_op"
set reading = "$&reading"
set stop = "$&stop"

* 10 ns steps hold the fast ramp, and the slow one is quasi-static
tran 10n $stop
meas tran idd_end find i(vsup) at = $reading
let idd_ratio = -idd_end / $idd_op
print idd_ratio
.endc
.end
