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

* top mirror, input held by xpcg, hold current returned at nd
{{ ccii_core("XPIN", "nd gp VDD VDD") }}
{{ ccii_core("XPOUT", "Z gp VDD VDD") }}
{{ ccii_core("XPCG", "gp vcp nd VDD") }}
{{ ccii_core("XNLOADP", "gp nb VSS VSS") }}
{{ ccii_core("XPRETP", "nd pb VDD VDD") }}

* bottom mirror, input held by xncg, hold current returned at pd
{{ ccii_core("XNIN", "pd gn VSS VSS") }}
{{ ccii_core("XNOUT", "Z gn VSS VSS") }}
{{ ccii_core("XNCG", "gn vcn pd VSS") }}
{{ ccii_core("XPLOADN", "gn pb VDD VDD") }}
{{ ccii_core("XNRETN", "pd nb VSS VSS") }}

* floor, ceiling and the low limit of the bottom tracking
{{ ccii_core("XRFA", "VDD fl VSS") }}
{{ ccii_core("XRFB", "fl cl VSS") }}
{{ ccii_core("XRFC", "cl lo VSS") }}
{{ ccii_core("XRFD", "lo VSS VSS") }}

* top selector, t = max(z, fl), vcp one replica vgs below. xsfeed copies the followers' current
* from xsfd, so the diode xsd carries what the followers carry whatever the copy errors of nb and pb.
{{ ccii_core("XSZ", "fd Z st VSS") }}
{{ ccii_core("XSF", "fd fl st VSS") }}
{{ ccii_core("XSD", "t t st VSS") }}
{{ ccii_core("XSSINK", "st nb VSS VSS") }}
{{ ccii_core("XSFD", "fd fd VDD VDD") }}
{{ ccii_core("XSFEED", "t fd VDD VDD") }}
{{ ccii_core("XSR", "vcp vcp t VDD") }}
{{ ccii_core("XSRSINK", "vcp nb VSS VSS") }}

* bottom selector, u = min(z, cl), vcn one replica vgs above
{{ ccii_core("XTZ", "fdn Z sb VDD") }}
{{ ccii_core("XTC", "fdn cl sb VDD") }}
{{ ccii_core("XTD", "u u sb VDD") }}
{{ ccii_core("XTFEED", "sb pb VDD VDD") }}
{{ ccii_core("XTFD", "fdn fdn VSS VSS") }}
{{ ccii_core("XTSINK", "u fdn VSS VSS") }}
{{ ccii_core("XTR", "vcn vcn u VSS") }}
{{ ccii_core("XTRFEED", "vcn pb VDD VDD") }}
* u stops at lo, so that an overload at a high-ohmic load cannot pull pd and the battery's bd down
* until the battery's bottom loop lets go, which latched with 20 kohm at z
{{ ccii_core("XTL", "VDD lg u VSS") }}
{{ ccii_core("XTLD", "lg lg lo VSS") }}
{{ ccii_core("XTLFEED", "lg pb VDD VDD") }}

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
