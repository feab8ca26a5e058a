* ccii_held: class-ab ccii+ whose output mirror inputs are held by flipped voltage followers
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

* top mirror, input held by xpcg
XPIN nd gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=24 mult=24
XPOUT Z gp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=24 mult=24
XPCG gp vcp nd VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=12 mult=12
XNLOADP gp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=12 mult=12

* bottom mirror, input held by xncg
XNIN pd gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=8 mult=8
XNOUT Z gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=8 mult=8
XNCG gn vcn pd VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.7 m=3 mult=3
XPLOADN gn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=12 mult=12

* gate of xpcg
* the divider sets the held vds to 0.6 of the replica's |vgs|, so it follows the mirror's |vgs|.
* at ff and fs 85 c this leaves xpcg in triode, which was preferred to an input near its vdsat
* because that input made the top mirror over-copy (iz/ix of 1.08 at fs 85 c).
XPMR gm gm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=2 mult=2
XRTOP VDD r1 VSS sky130_fd_pr__res_xhigh_po_1p41 l={24*rtc}
XRBOT r1 gm VSS sky130_fd_pr__res_xhigh_po_1p41 l={16*rtc}
XNLOADM gm nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=10 mult=10
XPCR vcp vcp r1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=1
XNLOADV vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5

* gate of xncg
XNMR s1 s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=2 mult=2
XNCR vcn vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=20 mult=20
XPLOADV vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4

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
XNFEED pb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XPDIODE pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4
.ends

.subckt ccii X Y Z VDD VSS rtc=1
xcore X Y Z VDD VSS A A ccii_core rtc={rtc}
.ends
