Charge transfer of the integrator in P2 with the cascode inverter and ideal switches

* SUPPLIES
vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {vcom}
vin vin 0 dc {vcom + step}
ibias vdd ibias dc 5u
xmirror ibias vbh vbp vbn vbf vdd 0 bias_mirror
xcore g n vbh vbp vbn vbf vdd 0 cascode_inverter

* CAPACITORS
c1 a b 1p
c2 x y 1p
c3 x g 3p
cx x 0 50f
cload load 0 1p

* PHASES
* P1 holds through the operating point and opens within 100 ps of t = 0.
* P2 closes after the gap, and its start is taken as the middle of its edge.
vp1 p1 0 pwl(0 1 100p 0)
vp2 p2 0 pwl(0 0 {gap - 50p} 0 {gap + 50p} 1)

* P1
s1 vin a p1 0 ideal
s3 b vcm p1 0 ideal
s5 x vcm p1 0 ideal
sreset load vcm p1 0 ideal

* Y is held at the start level in P1, which sets the charge of C2.
shold y start p1 0 ideal
vstart start 0 dc {vcom + level}

* S6 is a conductance that P1 scales, so that it is exactly open in P2 apart
* from rs6. A switch of 1 Tohm there would pass up to 0.7 pA from N to G at
* the top of the span, and the charge would move VOUT during the long P2.
bs6 n g i = v(p1) * (v(n) - v(g))
rs6 n g {s6_open}

* P2
* The 20 kohm stands for S2 and S4 in series with C1.
s2 a vcm p2 0 ideal
s4 b series p2 0 ideal
rseries series x 20k
s7 n y p2 0 ideal
sload y load p2 0 ideal

.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12

.options reltol={reltol} vntol={vntol} gmin=1e-15
.control
set numdgt=10
tran 0.1n $&stop 0 $&maxstep
wrdata p2.txt v(y) v(x) v(g) v(n)
.endc

.end
