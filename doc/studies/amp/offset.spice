* offset: error amplifier alone in unity feedback, y at vy

vsupply vdd 0 {vdd}
vy inp 0 {vy}

xbias ibias vdd 0 amp_bias rtc={rtc}
xdut inp out out vdd 0 ibias amp

* node a load
xfollower fd out fs 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
bfollower fd 0 v = v(fs) + 0.35
ifollower fs 0 {2.5 * ib}
xreplica rd out rs 0 sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 m=4 mult=4
breplica rd 0 v = v(rs) + 0.35
ireplica rs 0 {ib}

.control
op
let offset_mv = (v(out) - v(inp)) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
