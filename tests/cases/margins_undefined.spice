* a cell that calls a subcircuit the netlist lacks
.subckt top A B VDD VSS
xcore A B VDD VSS nothere
.ends
