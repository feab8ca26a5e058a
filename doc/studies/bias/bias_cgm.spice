* bias_cgm: constant-gm (beta-multiplier) current reference with a 1:4 NMOS pair
* rtc scales the length of XR1 to stand in for the body's temperature coefficient, which ngspice 45 drops
.subckt bias_cgm VDD VSS IBN1 IBN2 rtc=1

* core
XMNDIODE N N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
XMNWIDE G N R VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XR1 R VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l={5.4*rtc}

* gate line and its copies
XMPDIODE G G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPFEED N G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPOUT1 IBN1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPOUT2 IBN2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24

* start-up
XMPULL1 P VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMPULL2 S VSS P VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMDETECT S N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2
XMSTART G S N VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends
