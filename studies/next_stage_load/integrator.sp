Offset-cancelling SC integrator with an ideal amplifier, driving a next stage

* run.py places the .param line (load, t2) below the title line. The load
* is 1 for a plain 1 pF, 2 for a next stage on the same clock and 3 for a
* next stage on the inverted clock.

.param vdd=1.8 vcom={vdd/2} preload=0.3
.param t1=490n gap=5n offset=5n edge=1n period={t1 + t2 + 4*gap}
.param gain=2000 rout=37.5meg
.csparam stop={offset + 5*period + 200n}

* PHASES
vp1 p1 0 pulse(0 1 {offset - edge/2} {edge} {edge} {t1 - edge} {period})
vp1d p1d 0 pulse(0 1 {offset - edge/2} {edge} {edge} {t1 + gap - edge} {period})
vp2 p2 0 pulse(0 1 {offset + t1 + 2*gap - edge/2} {edge} {edge} {t2 - edge} {period})
vp2d p2d 0 pulse(0 1 {offset + t1 + 2*gap - edge/2} {edge} {edge} {t2 + gap - edge} {period})
vp1r p1r 0 0

* SOURCES
vcm vcm 0 {vcom}
vin vin 0 {vcom}

* FIRST STAGE
s1 vin a p1d 0 switch
s2 a vcm p2d 0 switch
s3 b vcm p1 0 switch
s4 b x p2 0 switch
s5 x vcm p1 0 switch
s6 g n p1 0 switch
s7 n y p2d 0 switch
s8 y x p1r 0 switch
c1 a b 1p
c2 x y 1p
c3 x g 3p

* PARASITICS
* A small capacitance to ground on each plate keeps the switched nodes from
* floating as a group while every switch around them is open.
cpa a 0 1f
cpb b 0 1f
cpx x 0 1f
cpg g 0 1f
cpy y 0 1f

* AMPLIFIER
* The output resistance with the 1.6 pF seen at Y in P2 (1 pF load, C2 in
* series with C1, 0.1 pF at N) sets a closed-loop time constant of 60 ns.
eamp amp vcm g vcm {-gain}
ramp amp n {rout}
cn n 0 0.1p

* LOAD
.if (load == 1)
cl y 0 1p
.elseif (load == 2)
s1_next y a_next p1d 0 switch
s3_next b_next vcm p1 0 switch
s2_next a_next vcm p2d 0 switch
s4_next b_next vcm p2 0 switch
c1_next a_next b_next 1p
cpa_next a_next 0 1f
cpb_next b_next 0 1f
.ic v(a_next)={vcom} v(b_next)={vcom}
.else
s1_next y a_next p2d 0 switch
s3_next b_next vcm p2 0 switch
s2_next a_next vcm p1d 0 switch
s4_next b_next vcm p1 0 switch
c1_next a_next b_next 1p
cpa_next a_next 0 1f
cpb_next b_next 0 1f
.ic v(a_next)={vcom} v(b_next)={vcom}
.endif

.model switch sw vt=0.5 vh=0 ron=100 roff=1e12

* PRELOAD
.ic v(y)={vcom + preload} v(x)={vcom} v(g)={vcom} v(n)={vcom} v(a)={vcom} v(b)={vcom}

.options method=gear reltol=1e-6 vntol=1e-9
.control
tran 0.1n $&stop 0 0.1n
wrdata waveform.txt v(y) v(x) v(n)
.endc

.end
