* ccii_track: the held-drain conveyor whose held mirror drains follow z beyond a floor and a ceiling
* the error amplifier holds the dominant-pole capacitor on AO, so AI is the gate side of node a
* vy = 0.8

* kx = 2.6667
.subckt ccii_core X Y Z VDD VSS AO AI rtc=1

* reference and error amplifier
xbias VDD VSS ibn1 nb bias_tr rtc={rtc}
xamp Y X AO VDD VSS ibn1 amp

* x stage
XNAT nd AI X VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=8 mult=8
XPFOL pd b X X sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=32 mult=32

* top mirror at two thirds of held's width, input held by xpcg, hold current returned at nd
XPIN nd gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=16 mult=16
XPOUT Z gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=16 mult=16
XPCG gp vcp nd VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=12 mult=12
XNLOADP gp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=12 mult=12
XPRETP nd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=12 mult=12

* bottom mirror, input held by xncg, hold current returned at pd
XNIN pd gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=8 mult=8
XNOUT Z gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=8 mult=8
XNCG gn vcn pd VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.7 m=12 mult=12
XPLOADN gn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=12 mult=12
XNRETN pd nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=12 mult=12

* floor, ceiling and the low limit of the bottom tracking
XRFA VDD fl VSS sky130_fd_pr__res_xhigh_po_1p41 l={12.8*rtc}
XRFB fl cl VSS sky130_fd_pr__res_xhigh_po_1p41 l={22.4*rtc}
XRFC cl lo VSS sky130_fd_pr__res_xhigh_po_1p41 l={8*rtc}
XRFD lo VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l={4.8*rtc}

* top selector, t = max(z, fl), vcp one replica vgs below. xsfeed copies the followers' current
* from xsfd, so the diode xsd carries what the followers carry whatever the copy errors of nb and pb.
XSZ fd Z st VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XSF fd fl st VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XSD t t st VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XSSINK st nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=8 mult=8
XSFD fd fd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=8 mult=8
XSFEED t fd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=12 mult=12
XSR vcp vcp t VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=2 mult=2
XSRSINK vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=2 mult=2

* bottom selector, u = min(z, cl), vcn one replica vgs above
XTZ fdn Z sb VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4
XTC fdn cl sb VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4
XTD u u sb VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4
XTFEED sb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=8 mult=8
XTFD fdn fdn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=8 mult=8
XTSINK u fdn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=10 mult=10
XTR vcn vcn u VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.7 m=1
XTRFEED vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=1
* u stops at lo, so that an overload at a high-ohmic load cannot pull pd and the battery's bd down
* until the battery's bottom loop lets go, which latched with 20 kohm at z
XTL VDD lg u VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2
XTLD lg lg lo VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2
XTLFEED lg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=1

* floating battery, replicas at 3/8 of the x stage
XNREP nr AI m VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=3 mult=3
XPREP bd b m m sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=12 mult=12

* native replica drain, held like nd
XPRIN nr gr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=9 mult=9
XPRCG gr vcp nr VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=4 mult=4
XNLOADR gr nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4

* pmos replica drain, held like pd
* xnbin sinks ib plus the current of xnbcg, so xprep carries ib. node b is driven from q
* through the follower xnsf, because b sits above bd at the fs corners and below it at sf.
XNBIN bd nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=20 mult=20
XNBCG q vcn bd VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.7
XPLOADQ q pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4
XNSF VDD q b VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=12 mult=12
XNSINK b nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=16 mult=16
XCQ q VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* bias lines
XNDIODE nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=16 mult=16
* the pb reference branch carries 16 units, because its own noise reaches z through the hold and
* return sources of both mirrors
XNFEED pb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=16 mult=16
XPDIODE pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=16 mult=16
.ends

.subckt ccii X Y Z VDD VSS rtc=1
xcore X Y Z VDD VSS A A ccii_core rtc={rtc}
.ends
