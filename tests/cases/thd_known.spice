known distortion, 4 mhz sine of 0.25 v with 2nd, 3rd and 5th harmonics and a settling tail
* harmonics of 5e-3, 4e-3 and 6e-3 of the fundamental give a thd of 20 log10(sqrt(77e-6)) = -41.14 db
* the tail has fallen to 5 uv when the last four periods begin, and it spoils a window over the whole record
bout z 0 v = 0.75 + 0.25*sin(8*pi*1e6*time)
+ + 1.25e-3*cos(16*pi*1e6*time) + 1e-3*sin(24*pi*1e6*time + 0.5) + 1.5e-3*cos(40*pi*1e6*time - 1)
+ + 0.1*exp(-time/50e-9)
rload z 0 1k

.control
tran 0.1n 1.5u 0 0.1n
linearize v(z)
let output = v(z)
set wr_singlescale
set wr_vecnames
wrdata thd_z.txt output
.endc
.end
