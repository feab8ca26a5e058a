ccii dc bench, mismatch sample 612250017 at ff_hot (signoff sim dc --corner ff_hot --samples 100 --seed 20261225)
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/ff.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=612250017
.temp 85
.param vdd=1.5

* the cells of that run, kept as they were so that the sample draws the same mismatch
* ccii
.subckt bias_tr VDD VSS IBN1 IBN2
XMSENSE D X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16 mult=16
XMCAS G D X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 mult=4
XR1 X VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.2
XMPDIODE G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=24 mult=24
XMPFEED D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=24 mult=24
XMPOUT1 IBN1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=24 mult=24
XMPOUT2 IBN2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=24 mult=24
XMPULL1 P VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
XMPULL2 S VSS P VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
XMDETECT S X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=2 mult=2
XMSTART G S X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends bias_tr

.subckt amp INP INN OUT VDD VSS IBIAS
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=16 mult=16
XTAIL TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8
XINP MIR INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 m=8 mult=8
XINN OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 m=8 mult=8
XLOADIN MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=5 m=4 mult=4
XLOADOUT OUT MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=5 m=4 mult=4
XPOLE OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=19 m=3 mult=3
.ends amp

.subckt ccii_core X Y Z VDD VSS AO AI
xbias VDD VSS ibn1 nb bias_tr
xamp Y X AO VDD VSS ibn1 amp
XNAT nd AI X VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 m=8 mult=8
XPFOL pd b X X sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=32 mult=32
XPIN nd gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=24 mult=24
XPOUT Z gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=24 mult=24
XPCG gp vcp nd VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=12 mult=12
XNLOADP gp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=12 mult=12
XNIN pd gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 m=8 mult=8
XNOUT Z gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 m=8 mult=8
XNCG gn vcn pd VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.7 m=3 mult=3
XPLOADN gn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12
XPMR gm gm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=2 mult=2
XRTOP VDD r1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=24
XRBOT r1 gm VSS sky130_fd_pr__res_xhigh_po_1p41 l=16
XNLOADM gm nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=10 mult=10
XPCR vcp vcp r1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7
XNLOADV vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XNMR s1 s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 m=2 mult=2
XNCR vcn vcn s1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 m=20 mult=20
XPLOADV vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4
XNREP nr AI m VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 m=3 mult=3
XPREP bd b m m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 mult=12
XPRIN nr gr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=9 mult=9
XPRCG gr vcp nr VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 m=4 mult=4
XNLOADR gr nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 mult=4
XNBIN bd nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=20 mult=20
XNBCG q vcn bd VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.7
XPLOADQ q pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4
XNSF VDD q b VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=12 mult=12
XNSINK b nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=16 mult=16
XCQ q VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XNDIODE nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=16 mult=16
XNFEED pb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 mult=4
XPDIODE pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 mult=4
.ends ccii_core

.subckt ccii X Y Z VDD VSS
xcore X Y Z VDD VSS A A ccii_core
.ends ccii
