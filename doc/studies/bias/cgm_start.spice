bias_cgm start-up under supply ramps of 0.1 us and 100 us from 0 v
.param rtc=1
vfast fast 0 dc {vdd} pwl(0 0 0.1u {vdd})
xfast fast 0 fast1 fast2 bias_cgm rtc={rtc}
vfastout1 fast1 fastunit1 0
xfastunit1 fastunit1 fastunit1 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
xfastunit2 fast2 fast2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5

vslow slow 0 dc {vdd} pwl(0 0 100u {vdd})
xslow slow 0 slow1 slow2 bias_cgm rtc={rtc}
vslowout1 slow1 slowunit1 0
xslowunit1 slowunit1 slowunit1 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
xslowunit2 slow2 slow2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5

.control
op
let idd_fast = -i(vfast)
let idd_slow = -i(vslow)
set idd_fast = "$&idd_fast"
set idd_slow = "$&idd_slow"

* each reading is 10 us after the end of its ramp
tran 10n 110.2u
meas tran idd_fast_end find i(vfast) at=10.1u
meas tran idd_slow_end find i(vslow) at=110u
meas tran ib_fast find i(vfastout1) at=10.1u
meas tran ib_slow find i(vslowout1) at=110u
let idd_ratio_fast = -idd_fast_end/$idd_fast
let idd_ratio_slow = -idd_slow_end/$idd_slow
let ib_fast_ua = ib_fast*1e6
let ib_slow_ua = ib_slow*1e6
print idd_ratio_fast idd_ratio_slow ib_fast_ua ib_slow_ua
quit
.endc
.end
