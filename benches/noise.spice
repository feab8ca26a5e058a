ccii x-port current noise, z into 1 kohm to 0.75 v, referred to x through iz/ix
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0 ac 1
xdut x y z vdd 0 ccii
rload z middle 1k noisy=0
vmiddle middle 0 0.75

.control
* the load is noiseless, so the figure is the conveyor's own noise
noise v(z, middle) ix dec 1 1meg 1meg
setplot noise1
let in_pa = inoise_spectrum * 1e12
print in_pa
print all > noise_parts.txt
.endc
.end
