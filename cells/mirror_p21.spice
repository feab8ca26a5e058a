* mirror_p21: 2:1 pfet_01v8_lvt mirror in an n-well ring
.subckt mirror_p21 IN OUT VDD
XIN IN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=4
XOUT OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
.ends
