* amp_bias: the threshold-referenced reference, its first copy into the amplifier's bias pin
.subckt amp_bias IBIAS VDD VSS rtc=1
xreference VDD VSS IBIAS spare bias_tr rtc={rtc}
XSPARE spare spare VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
.ends
