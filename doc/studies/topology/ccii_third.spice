* ccii_third: class-ab ccii+ with held-drain mirrors that carry only the follower currents
* the error amplifier holds the dominant-pole capacitor on AO, so AI is the gate side of node a
* vy = 0.9

* kx = 2.5
.subckt ccii_core X Y Z VDD VSS AO AI rtc=1

* reference and error amplifier
xbias VDD VSS ibn1 ibn2 bias_tr rtc={rtc}
xamp Y X AO VDD VSS ibn1 amp

* bias lines, one unit carries ib/8
XNDIODE ibn2 ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=8 mult=8
XNFEED pb ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=8 mult=8
XPDIODE pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=8 mult=8

* x stage
XNAT dn AI X VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
XPFOL dp b X X sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=30 mult=30

* floating battery, replicas at 1/kx of the x stage
XNREP dnr AI mid VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 m=4 mult=4
XPREP b b mid mid sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=12 mult=12
XBSINK b ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=8 mult=8

* top mirror, input held by a flipped voltage follower
XMPIN dn gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=24 mult=24
XMPOUT Z gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=24 mult=24
XCGP gp vcp dn dn sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=12 mult=12
XPSINK gp ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=6 mult=6
* fills five of the six units that the sink draws, so the mirror input never runs dry
XPFILL dn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=5 mult=5

* bottom mirror, the same turned over
XMNIN dp gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.8 m=12 mult=12
XMNOUT Z gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.8 m=12 mult=12
XCGN gn vcn dp VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XNSOURCE gn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=6 mult=6
XNDRAIN dp ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=5 mult=5

* held voltages, one resistor drop below vdd and above vss
* the bars are 2.85 um wide because a 1.41 um bar let the operating point settle with ht near 36 v at fs 85 c
XRTOP VDD ht VSS sky130_fd_pr__res_xhigh_po_2p85 l={11.3*rtc}
XCGPREP vcp vcp ht ht sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=12 mult=12
XVCPSINK vcp ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=6 mult=6
XRBOT hb VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l={11.3*rtc}
XCGNREP vcn vcn hb VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XVCNSOURCE vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=6 mult=6

* top replica that holds the battery's native drain
XMPREP dnr gpr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=8 mult=8
XCGPR gpr vcp dnr dnr sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=12 mult=12
XPRSINK gpr ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=6 mult=6
XPRFILL dnr pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=5 mult=5
.ends

.subckt ccii X Y Z VDD VSS rtc=1
xcore X Y Z VDD VSS A A ccii_core rtc={rtc}
.ends
