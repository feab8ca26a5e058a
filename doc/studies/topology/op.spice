ccii operating point, y at vy, x open, z held at vz
vsup vdd 0 {vdd}
vy y 0 {vy}
vz z 0 {vz}
vkx kx 0 {kx}
xdut x y z vdd 0 ccii rtc={rtc}

.control
op
let ib = @m.xdut.xcore.xbias.xmsense.msky130_fd_pr__nfet_01v8_lvt[id]
let ib_ua = 1e6 * ib
let ix_ua = 1e6 * @m.xdut.xcore.xnat.msky130_fd_pr__nfet_03v3_nvt[id]
let ix_ratio = @m.xdut.xcore.xnat.msky130_fd_pr__nfet_03v3_nvt[id] / (v(kx) * ib)
let offset_mv = 1000 * (v(x) - v(y))
let idd_ma = -1000 * i(vsup)
let iz_ua = -1e6 * i(vz)
let a_v = v(xdut.a)
let b_v = v(xdut.xcore.b)
print ix_ratio ib_ua ix_ua offset_mv idd_ma iz_ua a_v b_v
margins
.endc
.end
