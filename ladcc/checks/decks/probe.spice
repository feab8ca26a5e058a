ccii offset loop broken at node a, middlebrook's voltage and current injections
vsup vdd 0 {vdd}
vy y 0 0.8

* one copy of the core for each injection, both with z into 1 kohm
xvoltage xv y zv vdd 0 aov aiv ccii_core
rvoltage zv middle 1k
vinject aiv aov dc 0 ac 1
xcurrent xc y zc vdd 0 aoc aic ccii_core
rcurrent zc middle 1k
vshort aic aoc dc 0
iinject 0 aic dc 0 ac 1
vmiddle middle 0 0.75

* signoff sim takes only a deck that instantiates ccii, so a whole copy runs beside the probe
xdut x y z vdd 0 ccii
rload z middle 1k

.control
ac dec 20 1 10g
let tv = -v(aov) / v(aiv)
let ti = i(vshort) / (1 - i(vshort))
let t = (tv * ti - 1) / (tv + ti + 2)
let magnitude = mag(t)
let phase = 180 / pi * cph(t)
meas ac t_probe_1meg find magnitude at = 1meg
meas ac t_probe_1meg_deg find phase at = 1meg
set wr_singlescale
set wr_vecnames
wrdata loop_probe.txt magnitude phase
.endc
.end
