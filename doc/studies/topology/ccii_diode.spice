* ccii_diode: class-ab ccii+ with diode-connected output mirrors
* the error amplifier holds the dominant-pole capacitor on AO, so AI is the gate side of node a

* kx = 2.5
.subckt ccii_core X Y Z VDD VSS AO AI rtc=1

* reference and error amplifier
xbias VDD VSS ibn1 ibn2 bias_tr rtc={rtc}
xamp Y X AO VDD VSS ibn1 amp

* x stage
XNAT dn AI X VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
XPFOL dp b X X sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=30 mult=30

* floating battery, replicas at 1/kx of the x stage
XNREP dr AI m VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 m=4 mult=4
XPRD dr dr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=12 mult=12
XPREP b b m m sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=12 mult=12

* battery sink, a copy of ibn2
XNBIAS ibn2 ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=16 mult=16
XSINK b ibn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=16 mult=16

* output mirrors
XPIN dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=30 mult=30
XPOUT Z dn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=30 mult=30
XNIN dp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 m=16 mult=16
XNOUT Z dp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 m=16 mult=16
.ends

.subckt ccii X Y Z VDD VSS rtc=1
xcore X Y Z VDD VSS A A ccii_core rtc={rtc}
.ends
