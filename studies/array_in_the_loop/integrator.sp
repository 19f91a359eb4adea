Offset-cancelling SC integrator with ideal switches and amplifier around cap_array

* run.py places the MiM models, .temp, vdd and the cap_array subcircuit below
* the title line.

.param vcom={vdd/2} step=20m
.param period=1u gap=5n delay=3n edge=100p width={period/2 - gap}
.param gm=100u a0=1e5
.csparam stop={51*period}

* PHASES
* Each pulse is placed by the 50 % points of its edges. P1 is centred in the
* high half of CLK, which rises at every multiple of the period.
vp1 p1 0 pulse(0 1 {gap/2 - edge/2} {edge} {edge} {width - edge} {period})
vp1d p1d 0 pulse(0 1 {gap/2 + delay - edge/2} {edge} {edge} {width - edge} {period})
vp2 p2 0 pulse(0 1 {period/2 + gap/2 - edge/2} {edge} {edge} {width - edge} {period})
vp2d p2d 0 pulse(0 1 {period/2 + gap/2 + delay - edge/2} {edge} {edge} {width - edge} {period})
vrst rst 0 pwl(0 1 {1.75*period} 1 {1.75*period + edge} 0)
bp1r p1r 0 v=v(p1)*v(rst)

* SOURCES
* VIN steps on the CLK edges that open cycles 6 and 21 (counted from 0), while
* S1 is open.
vcm vcm 0 {vcom}
vin vin 0 pwl(0 {vcom} {6*period} {vcom} {6*period + edge} {vcom - step}
+ {21*period} {vcom - step} {21*period + edge} {vcom + step})

* INTEGRATOR
s1 vin a p1d 0 switch
s2 a vcm p2d 0 switch
s3 b vcm p1 0 switch
s4 b x p2 0 switch
s5 x vcm p1 0 switch
s6 g n p1 0 switch
s7 n y p2d 0 switch
s8 y x p1r 0 switch
xarray b a x y g x 0 cap_array

* AMPLIFIER
* Inverting transconductance with its trip point VM held at VCOM.
vm vm 0 {vcom}
gamp n vm g vm {gm}
ramp n vm {a0/gm}
cn n 0 100f

* LOAD
* Sampling capacitor of a next stage on the inverted CLK, whose own P1D and
* P2D are P2D and P1D here.
sjoin y load p2d 0 switch
sreset load vcm p1d 0 switch
cload load 0 1p

.model switch sw vt=0.5 vh=0 ron=500 roff=1e12

.options method=gear reltol=1e-6 vntol=0.1u
.control
tran 1n $&stop 0 1n
wrdata waveform.txt v(y)
.endc

.end
