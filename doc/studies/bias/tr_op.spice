bias_tr operating point, device margins and a 5 % supply step
.param rtc=1
vsup vdd 0 {vdd}
xdut vdd 0 IBN1 IBN2 bias_tr rtc={rtc}
.include load.spice

.control
op
let ib_ua = i(vout1)*1e6
let ib2_ua = i(vout2)*1e6
let gm_us = @m.xunit1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let idd_ua = -i(vsup)*1e6 - ib_ua - ib2_ua
let r_ohm = v(xdut.x)/@r.xdut.xr1.x0.rend1[i]
let isu_pct = 100*@m.xdut.xmstart.msky130_fd_pr__nfet_01v8_lvt[id]/i(vout1)
print ib_ua ib2_ua gm_us idd_ua r_ohm isu_pct

* margins in mv
* the kit's pfet reports vds, vgs and vdsat as magnitudes, so it takes the same form as the nfet
let margin_sense = 1000*(@m.xdut.xmsense.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_cascode = 1000*(@m.xdut.xmcas.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmcas.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_pdiode = 1000*(@m.xdut.xmpdiode.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_feed = 1000*(@m.xdut.xmpfeed.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmpfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_out1 = 1000*(@m.xdut.xmpout1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmpout1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_out2 = 1000*(@m.xdut.xmpout2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmpout2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins = vector(6)
let margins[0] = margin_sense
let margins[1] = margin_cascode
let margins[2] = margin_pdiode
let margins[3] = margin_feed
let margins[4] = margin_out1
let margins[5] = margin_out2
let least_margin = vecmin(margins)
print least_margin margin_sense margin_cascode margin_pdiode margin_feed margin_out1 margin_out2

* gate line at the pmos diode, in mv
let vgs_p_mv = 1000*@m.xdut.xmpdiode.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vdsat_p_mv = 1000*@m.xdut.xmpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print vgs_p_mv vdsat_p_mv
let vds_cascode_mv = 1000*@m.xdut.xmcas.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_cascode_mv = 1000*@m.xdut.xmcas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print vds_cascode_mv vdsat_cascode_mv

* supply at 0.95, 1 and 1.05 times vdd
let supply = v(vdd)
let low = 0.95*supply
let high = 1.05*supply
let step = 0.05*supply
set low = "$&low"
set high = "$&high"
set step = "$&step"
dc vsup $low $high $step
let ib = i(vout1)*1e6
let ib_low_ua = ib[0]
let ib_high_ua = ib[2]
let sens = 10*(ib[2] - ib[0])/ib[1]
* the resistor current, read as its voltage
let core = v(xdut.x)
let sens_core = 10*(core[2] - core[0])/core[1]
print ib_low_ua ib_high_ua sens sens_core
.endc
.end
