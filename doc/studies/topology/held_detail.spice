ccii held, inner nodes and mirror devices at rest and at the ends of the swing, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1k
vmiddle middle 0 0.75

.control
* at rest
op
let nd_drop_v = v(vdd) - v(xdut.xcore.nd)
let pd_v = v(xdut.xcore.pd)
let vgs_pin_mv = 1000 * (v(vdd) - v(xdut.xcore.gp))
let b_v = v(xdut.xcore.b)
let bd_v = v(xdut.xcore.bd)
print nd_drop_v pd_v vgs_pin_mv b_v bd_v
set z_rest = "$&v(z)"

* top common-gate device against the mirror input
let vds_pcg_mv = 1000 * abs(@m.xdut.xcore.xpcg.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_pcg_mv = 1000 * abs(@m.xdut.xcore.xpcg.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_pin_mv = 1000 * abs(@m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_headroom_mv = vgs_pin_mv - vdsat_pcg_mv - vdsat_pin_mv
print vds_pcg_mv vdsat_pcg_mv vdsat_pin_mv top_headroom_mv

* mirrors
let id_pout_ua_rest = 1e6 * abs(@m.xdut.xcore.xpout.msky130_fd_pr__pfet_01v8_lvt[id])
let id_pin_ua_rest = 1e6 * abs(@m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[id])
let vds_pout_mv_rest = 1000 * (v(vdd) - v(z))
let vds_pin_mv_rest = 1000 * nd_drop_v
let id_nout_ua_rest = 1e6 * abs(@m.xdut.xcore.xnout.msky130_fd_pr__nfet_01v8_lvt[id])
let id_nin_ua_rest = 1e6 * abs(@m.xdut.xcore.xnin.msky130_fd_pr__nfet_01v8_lvt[id])
let vds_nout_mv_rest = 1000 * v(z)
let vds_nin_mv_rest = 1000 * pd_v
print id_pout_ua_rest id_pin_ua_rest vds_pout_mv_rest vds_pin_mv_rest
print id_nout_ua_rest id_nin_ua_rest vds_nout_mv_rest vds_nin_mv_rest

* each op starts a new plot, so the copy errors at rest are carried in variables
let error = id_pout_ua_rest - id_pin_ua_rest
set top_rest = "$&error"
let error = id_nout_ua_rest - id_nin_ua_rest
set bottom_rest = "$&error"

* ix = -0.5 ma, top mirror
alter ix dc = -0.5m
op
let id_pout_ua_m050 = 1e6 * abs(@m.xdut.xcore.xpout.msky130_fd_pr__pfet_01v8_lvt[id])
let id_pin_ua_m050 = 1e6 * abs(@m.xdut.xcore.xpin.msky130_fd_pr__pfet_01v8_lvt[id])
let vds_pout_mv_m050 = 1000 * (v(vdd) - v(z))
let vds_pin_mv_m050 = 1000 * (v(vdd) - v(xdut.xcore.nd))
let prep_over_ib_m050 = abs(@m.xdut.xcore.xprep.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xcore.xbias.xmsense.msky130_fd_pr__nfet_01v8_lvt[id])
let chord_m050 = (v(z) - $z_rest) / 0.5
print id_pout_ua_m050 id_pin_ua_m050 vds_pout_mv_m050 vds_pin_mv_m050 prep_over_ib_m050 chord_m050
let error = id_pout_ua_m050 - id_pin_ua_m050
set top_m050 = "$&error"

* ix = +0.5 ma, bottom mirror
alter ix dc = 0.5m
op
let id_nout_ua_p050 = 1e6 * abs(@m.xdut.xcore.xnout.msky130_fd_pr__nfet_01v8_lvt[id])
let id_nin_ua_p050 = 1e6 * abs(@m.xdut.xcore.xnin.msky130_fd_pr__nfet_01v8_lvt[id])
let vds_nout_mv_p050 = 1000 * v(z)
let vds_nin_mv_p050 = 1000 * v(xdut.xcore.pd)
let chord_p050 = ($z_rest - v(z)) / 0.5
print id_nout_ua_p050 id_nin_ua_p050 vds_nout_mv_p050 vds_nin_mv_p050 chord_p050

* chord gain lost to each mirror's copy error between rest and the end of the swing
let chord_loss_top = ($top_rest - $top_m050) / 500
let chord_loss_bottom = ($bottom_rest - (id_nout_ua_p050 - id_nin_ua_p050)) / 500
print chord_loss_top chord_loss_bottom
.endc
.end
