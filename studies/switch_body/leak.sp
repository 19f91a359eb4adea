Transmission gate hold leakage out of B, gate off, B and A over VCOM +-0.3 V

* run.py places the corner models, .temp, vdd, the cell wrapped as the subcircuit
* gate and the body links vnbody and vpbody below the title line.

.param span=0.3

* gmin is lowered from 1 pS, which would add pA across every junction.
.option gmin=1e-15

* SUPPLIES
vsupply vdd 0 dc {vdd}
vcom mid 0 dc {vdd/2}
vlow low mid dc {-span}
vhigh high mid dc {span}

* GATE OFF
* vhold carries the current that the gate draws out of the held B.
vlevel level mid dc 0
vhold level b dc 0
vdrive a mid dc 0
xgate a b 0 vdd nbody pbody 0 gate

.dc vlevel {-span} {span} 10m vdrive {-span} {span} 10m

.control
run
let b_mv = (v(b) - v(mid)) * 1000
let a_mv = (v(a) - v(mid)) * 1000
let leak_pa = i(vhold) * 1e12
wrdata leak.txt b_mv a_mv leak_pa
.endc

.end
