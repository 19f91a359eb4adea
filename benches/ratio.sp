* ratio: cap_array groups plate to plate, and C1 against C2 as the summing node sees them

* The plates sit at VCOM, as they do in the integrator. Port order of cap_array:
* C1_TOP (B), C1_BOT (A), C2_TOP (X), C2_BOT (Y), C3_TOP (G), C3_BOT (X), VSS.
.param vcom={vdd/2}

* PLATE TO PLATE
* One top plate driven in each copy, every other net at AC ground, so the current
* into a bottom-plate source is that group's own capacitance alone.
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

* SUMMING NODE IN P2
* B, the C2 top plate and the C3 bottom plate form X. A is driven in one copy and
* Y in the other, so the current into X counts every coupling from A (or Y) to
* any plate or wire of X, as the integrator's charge transfer does.
xloop1 x1 a1 x1 mid mid x1 0 cap_array
xloop2 x2 mid x2 y2 mid x2 0 cap_array
va1 a1 0 dc {vcom} ac 1
vy2 y2 0 dc {vcom} ac 1
vx1 x1 0 dc {vcom}
vx2 x2 0 dc {vcom}

* G COUPLING
* G driven, A and Y on sources of their own, every other net at AC ground.
xg mid ga mid gy g mid 0 cap_array
vg g 0 dc {vcom} ac 1
vga ga 0 dc {vcom}
vgy gy 0 dc {vcom}

* Y IN P1 AND X IN P2
* Y floats in P1 while A moves, so a coupling from A to Y moves Y by C_AY / C_Y
* and that move stays in C2. In P2 the loop holds G, so charge that G draws from
* A or Y comes through C3 with the gain k = C_X / C_XG.
xy mid ya mid yy mid mid 0 cap_array
vyy yy 0 dc {vcom} ac 1
vya ya 0 dc {vcom}
xx xx mid xx mid xg xx 0 cap_array
vxx xx 0 dc {vcom} ac 1
vxg xg 0 dc {vcom}

.control
* unit counts of the specification, never read from the drawn array
let units1 = 8
let units2 = 8
let units3 = 24
let freq = 1e6
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * freq)

let c1_ff = scale * imag(i(vbottom1))
let c2_ff = scale * imag(i(vbottom2))
let c3_ff = scale * imag(i(vbottom3))
let unit_ff = c1_ff / units1
let error2 = 100 * abs(c2_ff / (units2 * unit_ff) - 1)
let error3 = 100 * abs(c3_ff / (units3 * unit_ff) - 1)
let error_pct = (error2 gt error3) * error2 + (error2 le error3) * error3

let c1_loop_ff = scale * imag(i(vx1))
let c2_loop_ff = scale * imag(i(vx2))
let loop_error_pct = 100 * (c1_loop_ff / c2_loop_ff - 1)

let g_a_ff = scale * imag(i(vga))
let g_y_ff = scale * imag(i(vgy))
let g_coupling_ff = (g_a_ff gt g_y_ff) * g_a_ff + (g_a_ff le g_y_ff) * g_y_ff

* a source's own current runs out of its positive node, hence the sign
let a_y_ff = scale * imag(i(vya))
let y_total_ff = -scale * imag(i(vyy))
let x_total_ff = -scale * imag(i(vxx))
let x_g_ff = scale * imag(i(vxg))
let k = x_total_ff / x_g_ff
let step_error_pct = 100 * (a_y_ff / y_total_ff + (c1_loop_ff + k * g_a_ff) / (c2_loop_ff + k * g_y_ff) - 1)

echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c3_ff = $&c3_ff"
echo "unit_ff = $&unit_ff"
echo "error_pct = $&error_pct"
echo "c1_loop_ff = $&c1_loop_ff"
echo "c2_loop_ff = $&c2_loop_ff"
echo "loop_error_pct = $&loop_error_pct"
echo "g_a_ff = $&g_a_ff"
echo "g_y_ff = $&g_y_ff"
echo "g_coupling_ff = $&g_coupling_ff"
echo "a_y_ff = $&a_y_ff"
echo "y_total_ff = $&y_total_ff"
echo "x_total_ff = $&x_total_ff"
echo "x_g_ff = $&x_g_ff"
echo "step_error_pct = $&step_error_pct"
.endc

.end
