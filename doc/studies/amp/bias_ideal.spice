* amp_bias: ideal stand-in for the reference's copy of IB into the amplifier's bias pin
.subckt amp_bias IBIAS VDD VSS
IREF VDD IBIAS {ib}
.ends
