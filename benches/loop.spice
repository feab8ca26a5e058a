ccii offset loop from the ports, t = h/(1 - h) with h = vx/vy and x open
vsup vdd 0 {vdd}
vy y 0 dc 0.8 ac 1
xdut x y z vdd 0 ccii
rload z middle 1k
vmiddle middle 0 0.75

.control
ac dec 20 1 10g
let h = v(x) / v(y)
let t = h / (1 - h)
let magnitude = mag(t)
let phase = 180 / pi * cph(t)
meas ac t_1meg find magnitude at = 1meg
meas ac t_1meg_deg find phase at = 1meg

* the margin over every unity crossing is read from this file after the run
set wr_singlescale
set wr_vecnames
wrdata loop_h.txt magnitude phase
.endc
.end
