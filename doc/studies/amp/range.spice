* range: open-loop dc transfer of the error amplifier with its node a load

vsupply vdd 0 {vdd}
vy inn 0 {vy}
vin inp inn dc 0

xbias ibias vdd 0 amp_bias rtc={rtc}
xdut inp inn out vdd 0 ibias amp

* node a load
xfollower fd out fs 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
bfollower fd 0 v = v(fs) + 0.35
ifollower fs 0 {2.5 * ib}
xreplica rd out rs 0 sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 m=4 mult=4
breplica rd 0 v = v(rs) + 0.35
ireplica rs 0 {ib}

.control
dc vin -40m 40m 0.02m
let gain = deriv(v(out))
meas dc gain_peak max gain
let edge = gain_peak / sqrt(2)
meas dc out_low_v find v(out) when gain = $&edge cross = 1
meas dc out_high_v find v(out) when gain = $&edge cross = last
let peak_db = db(gain_peak)
echo "peak_db = $&peak_db"
.endc
.end
