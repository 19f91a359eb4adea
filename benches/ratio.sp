* ratio: plate-to-plate capacitance of each cap_array group against its unit count

* The plates sit at VCOM, as they do in the integrator.
.param vcom={vdd/2}

* Three copies, each with one top plate driven and every other net at AC ground,
* so the current into a bottom-plate source is that group's own plate-to-plate
* capacitance and no coupling from another group enters it.
xdut1 top1 bottom1 mid mid mid mid 0 cap_array
xdut2 mid mid top2 bottom2 mid mid 0 cap_array
xdut3 mid mid mid mid top3 bottom3 0 cap_array
vmid mid 0 dc {vcom}
vtop1 top1 0 dc {vcom} ac 1
vtop2 top2 0 dc {vcom} ac 1
vtop3 top3 0 dc {vcom} ac 1
vbottom1 bottom1 0 dc {vcom}
vbottom2 bottom2 0 dc {vcom}
vbottom3 bottom3 0 dc {vcom}

.control
* unit counts of the specification, never read from the drawn array
let units1 = 8
let units2 = 8
let units3 = 24
let freq = 1e6
ac lin 1 1meg 1meg
let c1_ff = 1e15 * imag(i(vbottom1)) / (2 * pi * freq)
let c2_ff = 1e15 * imag(i(vbottom2)) / (2 * pi * freq)
let c3_ff = 1e15 * imag(i(vbottom3)) / (2 * pi * freq)
let unit_ff = c1_ff / units1
let error2 = 100 * abs(c2_ff / (units2 * unit_ff) - 1)
let error3 = 100 * abs(c3_ff / (units3 * unit_ff) - 1)
let error_pct = (error2 gt error3) * error2 + (error2 le error3) * error3
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c3_ff = $&c3_ff"
echo "unit_ff = $&unit_ff"
echo "error_pct = $&error_pct"
.endc

.end
