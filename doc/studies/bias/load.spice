* both outputs sink into a unit nmos diode, as the amplifier tail and the conveyor will
vout1 IBN1 unit1 0
xunit1 unit1 unit1 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
vout2 IBN2 unit2 0
xunit2 unit2 unit2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
