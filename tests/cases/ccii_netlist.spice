* written by python -m ladcc.ccii.netlist, do not edit
* sizing: test case, the held-drain point of the topology study

.subckt bias_tr VDD VSS IBN1 IBN2

* core
XMSENSE D X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=16 mult=16
XMCAS G D X VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4
XR1 X VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.2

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

.subckt amp INP INN OUT VDD VSS IBIAS

* bias diode and tail
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=16 mult=16
XTAIL TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 m=8 mult=8

* input pair
XINP MIR INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 m=8 mult=8
XINN OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 m=8 mult=8

* mirror load
XLOADIN MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=5 m=4 mult=4
XLOADOUT OUT MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=5 m=4 mult=4

* dominant pole
XPOLE OUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=19 m=3 mult=3
.ends

* the pole capacitor of amp sits on AO, so AI is the gate side of node a
.subckt ccii_core X Y Z VDD VSS AO AI

* reference and error amplifier
xbias VDD VSS ibn1 nb bias_tr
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
* the divider sets the held vds of the top mirror input to 0.6 of the replica's |vgs|. this
* leaves xpcg in triode at ff and fs 85 c, which was taken over an input near its vdsat
* because such an input made the top mirror over-copy.
XPMR gm gm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=2 mult=2
XRTOP VDD r1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=24
XRBOT r1 gm VSS sky130_fd_pr__res_xhigh_po_1p41 l=16
XNLOADM gm nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=10 mult=10
XPCR vcp vcp r1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7
XNLOADV vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5

* gate of xncg
XNMR s1 s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=2 mult=2
XNCR vcn vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.7 m=20 mult=20
XPLOADV vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=4 mult=4

* floating battery
XNREP nr AI m VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 m=3 mult=3
XPREP bd b m m sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=12 mult=12

* native replica drain, held like nd
XPRIN nr gr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=9 mult=9
XPRCG gr vcp nr VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.7 m=4 mult=4
XNLOADR gr nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4 mult=4

* pmos replica drain, held like pd
* xnbin sinks ib plus the current of xnbcg. node b is driven from q through xnsf,
* because b sits above bd at the fs corners and below it at sf.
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

.subckt ccii X Y Z VDD VSS
xcore X Y Z VDD VSS A A ccii_core
.ends
