ccii distortion, 4 mhz current of 0.25 ma into x, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x sin(0 0.25m 4meg)
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1k
vmiddle middle 0 0.75

.control
* two periods to settle, then four periods for the transform
tran 0.1n 1.5u 0 0.1n
linearize v(z)
let output = v(z)
set wr_singlescale
set wr_vecnames
wrdata thd_z.txt output
.endc
.end
