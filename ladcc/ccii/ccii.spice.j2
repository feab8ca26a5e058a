* written by python -m ladcc.ccii.netlist, do not edit
* sizing: {{ source }}

.subckt bias_tr VDD VSS IBN1 IBN2

* core
{{ bias_tr("XMSENSE", "D X VSS VSS") }}
{{ bias_tr("XMCAS", "G D X VSS") }}
{{ bias_tr("XR1", "X VSS VSS") }}

* gate line and its copies
{{ bias_tr("XMPDIODE", "G G VDD VDD") }}
{{ bias_tr("XMPFEED", "D G VDD VDD") }}
{{ bias_tr("XMPOUT1", "IBN1 G VDD VDD") }}
{{ bias_tr("XMPOUT2", "IBN2 G VDD VDD") }}

* start-up
{{ bias_tr("XMPULL1", "P VSS VDD VDD") }}
{{ bias_tr("XMPULL2", "S VSS P VDD") }}
{{ bias_tr("XMDETECT", "S X VSS VSS") }}
{{ bias_tr("XMSTART", "G S X VSS") }}
.ends

.subckt amp INP INN OUT VDD VSS IBIAS

* bias diode and tail
{{ amp("XDIODE", "IBIAS IBIAS VSS VSS") }}
{{ amp("XTAIL", "TAIL IBIAS VSS VSS") }}

* input pair
{{ amp("XINP", "MIR INP TAIL VSS") }}
{{ amp("XINN", "OUT INN TAIL VSS") }}

* mirror load
{{ amp("XLOADIN", "MIR MIR VDD VDD") }}
{{ amp("XLOADOUT", "OUT MIR VDD VDD") }}

* dominant pole
{{ amp("XPOLE", "OUT VSS") }}
.ends

* the pole capacitor of amp sits on AO, so AI is the gate side of node a
.subckt ccii_core X Y Z VDD VSS AO AI

* reference and error amplifier
xbias VDD VSS ibn1 nb bias_tr
xamp Y X AO VDD VSS ibn1 amp

* x stage
{{ ccii_core("XNAT", "nd AI X VSS") }}
{{ ccii_core("XPFOL", "pd b X X") }}

* top mirror, input held by xpcg
{{ ccii_core("XPIN", "nd gp VDD VDD") }}
{{ ccii_core("XPOUT", "Z gp VDD VDD") }}
{{ ccii_core("XPCG", "gp vcp nd VDD") }}
{{ ccii_core("XNLOADP", "gp nb VSS VSS") }}

* bottom mirror, input held by xncg
{{ ccii_core("XNIN", "pd gn VSS VSS") }}
{{ ccii_core("XNOUT", "Z gn VSS VSS") }}
{{ ccii_core("XNCG", "gn vcn pd VSS") }}
{{ ccii_core("XPLOADN", "gn pb VDD VDD") }}

* gate of xpcg
* the divider sets the held vds of the top mirror input to 0.6 of the replica's |vgs|. this
* leaves xpcg in triode at ff and fs 85 c, which was taken over an input near its vdsat
* because such an input made the top mirror over-copy.
{{ ccii_core("XPMR", "gm gm VDD VDD") }}
{{ ccii_core("XRTOP", "VDD r1 VSS") }}
{{ ccii_core("XRBOT", "r1 gm VSS") }}
{{ ccii_core("XNLOADM", "gm nb VSS VSS") }}
{{ ccii_core("XPCR", "vcp vcp r1 VDD") }}
{{ ccii_core("XNLOADV", "vcp nb VSS VSS") }}

* gate of xncg
{{ ccii_core("XNMR", "s1 s1 VSS VSS") }}
{{ ccii_core("XNCR", "vcn vcn s1 VSS") }}
{{ ccii_core("XPLOADV", "vcn pb VDD VDD") }}

* floating battery
{{ ccii_core("XNREP", "nr AI m VSS") }}
{{ ccii_core("XPREP", "bd b m m") }}

* native replica drain, held like nd
{{ ccii_core("XPRIN", "nr gr VDD VDD") }}
{{ ccii_core("XPRCG", "gr vcp nr VDD") }}
{{ ccii_core("XNLOADR", "gr nb VSS VSS") }}

* pmos replica drain, held like pd
* xnbin sinks ib plus the current of xnbcg. node b is driven from q through xnsf,
* because b sits above bd at the fs corners and below it at sf.
{{ ccii_core("XNBIN", "bd nb VSS VSS") }}
{{ ccii_core("XNBCG", "q vcn bd VSS") }}
{{ ccii_core("XPLOADQ", "q pb VDD VDD") }}
{{ ccii_core("XNSF", "VDD q b VSS") }}
{{ ccii_core("XNSINK", "b nb VSS VSS") }}
{{ ccii_core("XCQ", "q VSS") }}

* bias lines
{{ ccii_core("XNDIODE", "nb nb VSS VSS") }}
{{ ccii_core("XNFEED", "pb nb VSS VSS") }}
{{ ccii_core("XPDIODE", "pb pb VDD VDD") }}
.ends

.subckt ccii X Y Z VDD VSS
xcore X Y Z VDD VSS A A ccii_core
.ends
