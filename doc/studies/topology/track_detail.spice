ccii track, held drains against z and the mirror devices over the swing, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
vmeter load z 0
rload load middle 1k
vmiddle middle 0 0.75

.control
op
set iz_rest = "$&i(vmeter)"
let nd_rest_v = v(xdut.xcore.nd)
let pd_rest_v = v(xdut.xcore.pd)
let fl_v = v(xdut.xcore.fl)
let cl_v = v(xdut.xcore.cl)
let id_pin_ua_rest = 1e6 * abs(@m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[id])
let id_pout_ua_rest = 1e6 * abs(@m.xdut.xcore.xpout.msky130_fd_pr__pfet_01v8_lvt[id])
let id_nin_ua_rest = 1e6 * abs(@m.xdut.xcore.xnin.msky130_fd_pr__nfet_01v8_lvt[id])
let id_nout_ua_rest = 1e6 * abs(@m.xdut.xcore.xnout.msky130_fd_pr__nfet_01v8_lvt[id])
let pcg_margin_mv_rest = 1000 * (abs(@m.xdut.xcore.xpcg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpcg.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ncg_margin_mv_rest = 1000 * (abs(@m.xdut.xcore.xncg.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xncg.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
print fl_v cl_v nd_rest_v pd_rest_v
print id_pin_ua_rest id_pout_ua_rest id_nin_ua_rest id_nout_ua_rest pcg_margin_mv_rest ncg_margin_mv_rest

* ix = -0.5 ma, top mirror tracks
alter ix dc = -0.5m
op
let chord_m050 = (i(vmeter) - $iz_rest) / -0.5m
let nd_z_mv_m050 = 1000 * (v(xdut.xcore.nd) - v(z))
let t_z_mv_m050 = 1000 * (v(xdut.xcore.t) - v(z))
let id_pin_ua_m050 = 1e6 * abs(@m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[id])
let id_pout_ua_m050 = 1e6 * abs(@m.xdut.xcore.xpout.msky130_fd_pr__pfet_01v8_lvt[id])
let z_m050_v = v(z)
print chord_m050 nd_z_mv_m050 t_z_mv_m050 z_m050_v id_pin_ua_m050 id_pout_ua_m050

alter ix dc = -0.25m
op
let chord_m025 = (i(vmeter) - $iz_rest) / -0.25m
let nd_z_mv_m025 = 1000 * (v(xdut.xcore.nd) - v(z))
print chord_m025 nd_z_mv_m025

alter ix dc = 0.25m
op
let chord_p025 = (i(vmeter) - $iz_rest) / 0.25m
let pd_z_mv_p025 = 1000 * (v(xdut.xcore.pd) - v(z))
print chord_p025 pd_z_mv_p025

* ix = +0.5 ma, bottom mirror tracks
alter ix dc = 0.5m
op
let chord_p050 = (i(vmeter) - $iz_rest) / 0.5m
let pd_z_mv_p050 = 1000 * (v(xdut.xcore.pd) - v(z))
let u_z_mv_p050 = 1000 * (v(xdut.xcore.u) - v(z))
let id_nin_ua_p050 = 1e6 * abs(@m.xdut.xcore.xnin.msky130_fd_pr__nfet_01v8_lvt[id])
let id_nout_ua_p050 = 1e6 * abs(@m.xdut.xcore.xnout.msky130_fd_pr__nfet_01v8_lvt[id])
let z_p050_v = v(z)
print chord_p050 pd_z_mv_p050 u_z_mv_p050 z_p050_v id_nin_ua_p050 id_nout_ua_p050
.endc
.end
