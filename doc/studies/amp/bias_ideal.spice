* amp_bias: ideal stand-in for the reference's copy of IB into the amplifier's bias pin
* rtc is taken so that the benches run unchanged with the real reference
.subckt amp_bias IBIAS VDD VSS rtc=1
IREF VDD IBIAS {ib}
.ends
