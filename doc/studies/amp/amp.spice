* amp: nmos-input error amplifier of the conveyor offset loop, output on node a
* the kit scales a device's mismatch by mult and not by m, so every multi-finger
* device sets both. with m alone all fingers take one draw and the offset sigma
* reads sqrt(m) too large.
.subckt amp INP INN OUT VDD VSS IBIAS

* bias diode and tail at half its current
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
