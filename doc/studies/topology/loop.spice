ccii offset loop, from vx/vy with x open and from a tian probe at node a
vsup vdd 0 {vdd}
vy y 0 dc {vy} ac 1
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1k
vmiddle middle 0 0.75

* loop broken at node a, one copy for each injection of the probe
vyfixed yfixed 0 {vy}
xvoltage xv yfixed zv vdd 0 aov aiv ccii_core rtc={rtc}
rvoltage zv middle 1k
vinject aiv aov dc 0 ac 1
xcurrent xc yfixed zc vdd 0 aoc aic ccii_core rtc={rtc}
rcurrent zc middle 1k
vshort aic aoc dc 0
iinject 0 aic dc 0 ac 1

.control
ac dec 20 1 10g
set wr_singlescale
set wr_vecnames

* from the ports, t = h/(1 - h)
let h = v(x) / v(y)
let t = h / (1 - h)
let magnitude = mag(t)
let phase = 180 / pi * cph(t)
wrdata loop_h.txt magnitude phase

* middlebrook's combination of the two injections
let tv = -v(aov) / v(aiv)
let ti = i(vshort) / (1 - i(vshort))
let t = (tv * ti - 1) / (tv + ti + 2)
let magnitude = mag(t)
let phase = 180 / pi * cph(t)
wrdata loop_probe.txt magnitude phase
.endc
.end
