* servo: error amplifier with its node a load, output held at vout by a slow servo

vsupply vdd 0 {vdd}
vmeter vdd vdda 0
vy y 0 {vy}
vtarget target 0 {vout}

xbias ibias vdd 0 amp_bias rtc={rtc}
xdut inp inn out vdda 0 ibias amp

* loop broken at inn
* the servo moves inp until out sits at vout. its time constant of 1e9 s leaves it
* open above 1 hz, so the ac run sees the open loop.
vstim inn y dc 0 ac 1
rslow out slow 1e9
cslow slow 0 1
bservo inp 0 v = {vy} + 1e4 * (v(target) - v(slow))

* node a load
vload out gates 0
xfollower fd gates fs 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
bfollower fd 0 v = v(fs) + 0.35
ifollower fs 0 {2.5 * ib}
cfollower fs 0 1u
xreplica rd gates rs 0 sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 m=4 mult=4
breplica rd 0 v = v(rs) + 0.35
ireplica rs 0 {ib}
creplica rs 0 1u

* x-stage followers at 100 uA
vnsource ns 0 {vy}
vndrain nd 0 {vy + 0.35}
xnative nd ng ns 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
bnative ng 0 v = {vy} + 1e6 * (100u - i(vnsource))
vpsource ps 0 {vy}
vpdrain pd 0 {vy - 0.35}
xpfollower pd pg ps ps sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=30 mult=30
bpfollower pg 0 v = {vy} - 0.5 - 1e6 * (100u + i(vpsource))

* threshold matching constants of the kit
vmatchn matchn 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
vmatchp matchp 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}

.control
op

let out_v = v(out)
let offset_mv = (v(inn) - v(inp)) * 1e3
let idd_ua = i(vmeter) * 1e6
let total_ua = -i(vsupply) * 1e6
let tail_mv = (@m.xdut.xtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let tail_vov_mv = (@m.xdut.xtail.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let a_v = v(ng)
let native_gm_ms = @m.xnative.msky130_fd_pr__nfet_03v3_nvt[gm] * 1e3
let native_gmb_ms = @m.xnative.msky130_fd_pr__nfet_03v3_nvt[gmbs] * 1e3
let pmos_gm_ms = @m.xpfollower.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let r0_ohm = 1e3 / (native_gm_ms + pmos_gm_ms)
let pair_gm_us = @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let pair_gds_us = @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let load_gm_us = @m.xdut.xloadout.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let load_gds_us = @m.xdut.xloadout.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
echo "out_v = $&out_v"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "total_ua = $&total_ua"
echo "tail_mv = $&tail_mv"
echo "tail_vov_mv = $&tail_vov_mv"
echo "a_v = $&a_v"
echo "native_gm_ms = $&native_gm_ms"
echo "native_gmb_ms = $&native_gmb_ms"
echo "pmos_gm_ms = $&pmos_gm_ms"
echo "r0_ohm = $&r0_ohm"
echo "pair_gm_us = $&pair_gm_us"
echo "pair_gds_us = $&pair_gds_us"
echo "load_gm_us = $&load_gm_us"
echo "load_gds_us = $&load_gds_us"

* offset sigma from the threshold matching of pair and load
let pair_sigma = v(matchn) / sqrt(1e12 * @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[l] * @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[m])
let load_sigma = v(matchp) / sqrt(1e12 * @m.xdut.xloadout.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xdut.xloadout.msky130_fd_pr__pfet_01v8_lvt[l] * @m.xdut.xloadout.msky130_fd_pr__pfet_01v8_lvt[m])
let load_sigma = load_sigma * load_gm_us / pair_gm_us
let load_share = load_sigma / pair_sigma
let sigma_mv = 1e3 * sqrt(2 * (pair_sigma^2 + load_sigma^2))
echo "load_share = $&load_share"
echo "sigma_mv = $&sigma_mv"
set r0 = "$&r0_ohm"

* loop gain and x resistance
ac dec 20 1 1g
let loop = -v(out)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let rx = $r0 / mag(1 + loop)
let cload = 1e15 * mag(i(vload)) / (2 * pi * frequency * mag(v(out)))
meas ac gain_db find vdb(out) at = 1
meas ac ugf_hz when loop_mag = 1 fall = 1
meas ac phase_deg find loop_deg when loop_mag = 1 fall = 1
meas ac gain_1meg find loop_mag at = 1e6
meas ac rx_ohm find rx at = 1e6
meas ac load_ff find cload at = 1e6
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
