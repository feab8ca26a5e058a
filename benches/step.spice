ccii transimpedance step, ix of {step_ma} ma in and out of x, res_load1k and 0.5 pf at z to 0.75 v
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 drive pwl(0 0 5n 0 5.1n {step_ma*1e-3} 65n {step_ma*1e-3} 65.1n 0 125n 0 125.1n {-step_ma*1e-3} 185n {-step_ma*1e-3} 185.1n 0 245n 0)
vmeter drive x 0
xdut x y z vdd 0 ccii
xload z middle 0 res_load1k
cload z middle 0.5p
vmiddle middle 0 0.75

.control
tran 20p 245n 0 20p
linearize v(z) i(vmeter)

* rise, settling and overshoot of every edge are read from this file after the run
let input = i(vmeter)
let output = v(z)
set wr_singlescale
set wr_vecnames
wrdata step_z.txt input output
.endc
.end
