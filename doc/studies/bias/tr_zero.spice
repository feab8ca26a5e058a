bias_tr pulled out of the zero-current state at full supply
.param rtc=1
vsup vdd 0 {vdd}
xdut vdd 0 IBN1 IBN2 bias_tr rtc={rtc}
.include load.spice

* zero-current state, start-up node armed
.ic v(xdut.g)={vdd} v(xdut.d)=0 v(xdut.x)=0 v(xdut.p)={vdd} v(xdut.s)={vdd}

.control
save all @m.xdut.xmstart.msky130_fd_pr__nfet_01v8_lvt[id]
op
let ib_op = i(vout1)
set ib_op = "$&ib_op"
tran 10n 10u uic
let isu = @m.xdut.xmstart.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran isu_peak max isu
meas tran ib_end find i(vout1) at=9.9u
meas tran isu_end find isu at=9.9u
let isu_peak_ua = isu_peak*1e6
let ib_ratio = ib_end/$ib_op
let isu_end_pct = 100*isu_end/ib_end
print isu_peak_ua ib_ratio isu_end_pct
quit
.endc
.end
