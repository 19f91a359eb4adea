Transmission gate on-resistance over VCOM +-0.3 V with one body tie

* run.py places the corner models, .temp, vdd, the cell wrapped as the subcircuit
* gate and the body links vnbody and vpbody below the title line.

.param itest=1u span=0.3
.option gmin=1e-15

* SUPPLIES
vsupply vdd 0 dc {vdd}
vcom mid 0 dc {vdd/2}
vlow low mid dc {-span}
vhigh high mid dc {span}

* GATE ON
* B is held at VCOM plus the offset and the test current is forced into A.
voffset b mid dc 0
xgate a b vdd 0 nbody pbody 0 gate
iforce 0 force dc {itest}
vforce force a dc 0

.dc voffset {-span} {span} 10m

.control
run
let ron_kohm = (v(a) - v(b)) / i(vforce) / 1000
wrdata ron.txt ron_kohm
.endc

.end
