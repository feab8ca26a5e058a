ccii transconductance of the devices whose channel noise reaches z, at the operating point of the noise bench
vsup vdd 0 {vdd}
vy y 0 0.8
ix 0 x dc 0
xdut x y z vdd 0 ccii
rload z middle 1k
vmiddle middle 0 0.75

.control
op
let xpin_ms = 1e3 * @m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[gm]
let xpout_ms = 1e3 * @m.xdut.xcore.xpout.msky130_fd_pr__pfet_01v8_lvt[gm]
let xnin_ms = 1e3 * @m.xdut.xcore.xnin.msky130_fd_pr__nfet_01v8_lvt[gm]
let xnout_ms = 1e3 * @m.xdut.xcore.xnout.msky130_fd_pr__nfet_01v8_lvt[gm]
let xnloadp_ms = 1e3 * @m.xdut.xcore.xnloadp.msky130_fd_pr__nfet_01v8_lvt[gm]
let xploadn_ms = 1e3 * @m.xdut.xcore.xploadn.msky130_fd_pr__pfet_01v8_lvt[gm]
let xpretp_ms = 1e3 * @m.xdut.xcore.xpretp.msky130_fd_pr__pfet_01v8_lvt[gm]
let xnretn_ms = 1e3 * @m.xdut.xcore.xnretn.msky130_fd_pr__nfet_01v8_lvt[gm]
let xnfeed_ms = 1e3 * @m.xdut.xcore.xnfeed.msky130_fd_pr__nfet_01v8_lvt[gm]
let xpdiode_ms = 1e3 * @m.xdut.xcore.xpdiode.msky130_fd_pr__pfet_01v8_lvt[gm]
print xpin_ms xpout_ms xnin_ms xnout_ms xnloadp_ms xploadn_ms xpretp_ms xnretn_ms xnfeed_ms xpdiode_ms
.endc
.end
