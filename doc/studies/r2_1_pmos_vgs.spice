* r2_1_pmos_vgs: |vgs| of a 333 um pfet_01v8_lvt mirror input at 0.1 and 0.5 mA
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@

vdd vdd 0 1.5
idiode d 0 0.1m
* 40 fingers of 8.325 um make the 333 um that carries 100 uA at 0.3 uA/um
xp d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.325 l=0.35 m=40

.control
op
let vgs = 1.5 - v(d)
echo "vgs_100u_v = $&vgs"
alter idiode dc = 0.5m
op
let vgs = 1.5 - v(d)
echo "vgs_500u_v = $&vgs"
quit
.endc
.end
