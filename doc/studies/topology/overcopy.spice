one pfet_01v8_lvt per row at the vgs that gives its density at vds = 0.3 v, id at 0.75 v over id at 0.3 v
vd1 d1 0 -0.3
vg1 g1 0 0
xrow1 d1 g1 0 pfet_row l=0.7
vd2 d2 0 -0.3
vg2 g2 0 0
xrow2 d2 g2 0 pfet_row l=1
vd3 d3 0 -0.3
vg3 g3 0 0
xrow3 d3 g3 0 pfet_row l=1
vd4 d4 0 -0.3
vg4 g4 0 0
xrow4 d4 g4 0 pfet_row l=1.5

.control
* l = 0.7 um, 0.9 ua/um
dc vg1 0 -1.2 -1m
let current = abs(i(vd1))
meas dc gate_l0p7_0p9ua find v(g1) when current = 9u
alter vg1 dc = $&gate_l0p7_0p9ua
dc vd1 -0.3 -0.75 -0.45
let current = abs(i(vd1))
let ratio_l0p7_0p9ua = current[1] / current[0]
print ratio_l0p7_0p9ua

* l = 1 um, 0.3 ua/um
dc vg2 0 -1.2 -1m
let current = abs(i(vd2))
meas dc gate_l1p0_0p3ua find v(g2) when current = 3u
alter vg2 dc = $&gate_l1p0_0p3ua
dc vd2 -0.3 -0.75 -0.45
let current = abs(i(vd2))
let ratio_l1p0_0p3ua = current[1] / current[0]
print ratio_l1p0_0p3ua

* l = 1 um, 0.9 ua/um
dc vg3 0 -1.2 -1m
let current = abs(i(vd3))
meas dc gate_l1p0_0p9ua find v(g3) when current = 9u
alter vg3 dc = $&gate_l1p0_0p9ua
dc vd3 -0.3 -0.75 -0.45
let current = abs(i(vd3))
let ratio_l1p0_0p9ua = current[1] / current[0]
print ratio_l1p0_0p9ua

* l = 1.5 um, 0.9 ua/um
dc vg4 0 -1.2 -1m
let current = abs(i(vd4))
meas dc gate_l1p5_0p9ua find v(g4) when current = 9u
alter vg4 dc = $&gate_l1p5_0p9ua
dc vd4 -0.3 -0.75 -0.45
let current = abs(i(vd4))
let ratio_l1p5_0p9ua = current[1] / current[0]
print ratio_l1p5_0p9ua
.endc
.end
