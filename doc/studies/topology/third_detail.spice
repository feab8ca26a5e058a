ccii third, held nodes and the top mirror at rest and at ix = -0.5 ma, z into 1 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1k
vmiddle middle 0 0.75

.control
* at rest
op
let dn_drop_v = v(vdd) - v(xdut.xcore.dn)
let dp_v = v(xdut.xcore.dp)
let vgs_mpin_mv = 1000 * (v(vdd) - v(xdut.xcore.gp))
let b_v = v(xdut.xcore.b)
print dn_drop_v dp_v vgs_mpin_mv b_v

* top common-gate device against the mirror input
let vds_cgp_mv = 1000 * abs(@m.xdut.xcore.xcgp.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_cgp_mv = 1000 * abs(@m.xdut.xcore.xcgp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_mpin_mv = 1000 * abs(@m.xdut.xcore.xmpin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top_headroom_mv = vgs_mpin_mv - vdsat_cgp_mv - vdsat_mpin_mv
print vds_cgp_mv vdsat_cgp_mv vdsat_mpin_mv top_headroom_mv

* mirrors, xmpin and xmpout are 240 um wide
let id_mpin_ua_rest = 1e6 * abs(@m.xdut.xcore.xmpin.msky130_fd_pr__pfet_01v8_lvt[id])
let id_mpout_ua_rest = 1e6 * abs(@m.xdut.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id])
let density_mpin_ua_um_rest = id_mpin_ua_rest / 240
let copy_top_ua_rest = id_mpout_ua_rest - id_mpin_ua_rest
let copy_ratio_top_rest = id_mpout_ua_rest / id_mpin_ua_rest
let id_mnin_ua_rest = 1e6 * abs(@m.xdut.xcore.xmnin.msky130_fd_pr__nfet_01v8_lvt[id])
let id_mnout_ua_rest = 1e6 * abs(@m.xdut.xcore.xmnout.msky130_fd_pr__nfet_01v8_lvt[id])
let copy_bottom_ua_rest = id_mnout_ua_rest - id_mnin_ua_rest
print id_mpin_ua_rest id_mpout_ua_rest density_mpin_ua_um_rest copy_top_ua_rest copy_ratio_top_rest
print id_mnin_ua_rest id_mnout_ua_rest copy_bottom_ua_rest
set top_rest = "$&copy_top_ua_rest"
set bottom_rest = "$&copy_bottom_ua_rest"

* ix = -0.5 ma
alter ix dc = -0.5m
op
let id_mpin_ua_m050 = 1e6 * abs(@m.xdut.xcore.xmpin.msky130_fd_pr__pfet_01v8_lvt[id])
let id_mpout_ua_m050 = 1e6 * abs(@m.xdut.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id])
let density_mpin_ua_um_m050 = id_mpin_ua_m050 / 240
let vds_mpout_mv_m050 = 1000 * (v(vdd) - v(z))
let vds_mpin_mv_m050 = 1000 * (v(vdd) - v(xdut.xcore.dn))
let id_mnin_ua_m050 = 1e6 * abs(@m.xdut.xcore.xmnin.msky130_fd_pr__nfet_01v8_lvt[id])
let id_mnout_ua_m050 = 1e6 * abs(@m.xdut.xcore.xmnout.msky130_fd_pr__nfet_01v8_lvt[id])
print id_mpin_ua_m050 id_mpout_ua_m050 density_mpin_ua_um_m050 vds_mpout_mv_m050 vds_mpin_mv_m050
print id_mnin_ua_m050 id_mnout_ua_m050

* chord gain lost to each mirror's copy error between rest and the end of the swing
* the bottom mirror's copy error shrinks toward -0.5 ma, which adds to the chord, so its share reads negative
let chord_loss_top = ($top_rest - (id_mpout_ua_m050 - id_mpin_ua_m050)) / 500
let chord_loss_bottom = ((id_mnout_ua_m050 - id_mnin_ua_m050) - $bottom_rest) / 500
print chord_loss_top chord_loss_bottom
.endc
.end
