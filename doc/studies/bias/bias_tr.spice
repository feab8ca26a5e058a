* bias_tr: threshold-referenced current reference, ib = vgs(XMSENSE) / r(XR1)
* rtc scales the length of XR1 to stand in for the body's temperature coefficient, which ngspice 45 drops
* keep it at 1 for sign-off and layout, because sign-off simulates the kit model as it is
.subckt bias_tr VDD VSS IBN1 IBN2 rtc=1

* core
XMSENSE D X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=16 mult=16
XMCAS G D X VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XR1 X VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l={8.2*rtc}

* gate line and its copies
XMPDIODE G G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPFEED D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPOUT1 IBN1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24
XMPOUT2 IBN2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 m=24 mult=24

* start-up
XMPULL1 P VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMPULL2 S VSS P VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMDETECT S X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2
XMSTART G S X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends
