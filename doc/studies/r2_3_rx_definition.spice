* r2_3_rx_definition: real part against magnitude of zx = r0/(1 + t) with an integrating loop
* ideal elements only, standing for the offset loop at ss -40 c as the review case gives it

.param r0 = 335
.param unity = 1.6e6

iin 0 x dc 0 ac 1
rzero x n {r0}
* integrator t(s) = 2 pi unity / s, so |t| = 1.6 at 1 mhz, drives n opposite to x
gloop 0 i x 0 1m
cloop i 0 {1m / (2 * 3.14159265 * unity)}
rleak i 0 1e12
eloop n 0 i 0 -1

.control
ac lin 1 1meg 1meg
let resistive = real(v(x))
let magnitude = mag(v(x))
echo "rx_real_ohm = $&resistive"
echo "rx_mag_ohm = $&magnitude"
quit
.endc
.end
