ccii capacitance at z with the step bench's res_load1k, x driven by a current source
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0
xdut x y z vdd 0 ccii
xload z middle 0 res_load1k
vmiddle middle 0 0.75
vz z 0 dc 0.75 ac 1

.control
ac lin 1 10meg 10meg
let admittance = -i(vz)
let cz_ff = 1e15 * imag(admittance) / (2 * pi * 10e6)
let gz_ms = 1e3 * real(admittance)
print cz_ff gz_ms
.endc
.end
