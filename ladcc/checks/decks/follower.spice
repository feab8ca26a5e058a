ccii x-stage followers at the operating point of the ports bench
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0
xdut x y z vdd 0 ccii
vz z middle 0
vmiddle middle 0 0.75

.control
op
let gm_n_ms = 1e3 * @m.xdut.xcore.xnat.msky130_fd_pr__nfet_03v3_nvt[gm]
let gmb_n_ms = 1e3 * @m.xdut.xcore.xnat.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gm_p_ms = 1e3 * @m.xdut.xcore.xpfol.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_n_ms = 1e3 * @m.xdut.xcore.xnat.msky130_fd_pr__nfet_03v3_nvt[gds]
let gds_p_ms = 1e3 * @m.xdut.xcore.xpfol.msky130_fd_pr__pfet_01v8_lvt[gds]
print gm_n_ms gmb_n_ms gds_n_ms gm_p_ms gds_p_ms
.endc
.end
