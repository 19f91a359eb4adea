Auto-zero of the cascode inverter through the closed transmission gate

* SUPPLIES
vsupply vdd 0 dc {vdd}
ibias vdd ibias dc 5u
xmirror ibias vbh vbp vbn vbf vdd 0 bias_mirror

* CORE
* The bias pins of the core join the mirror, or with frozen = 1 copies that
* a 1 s low-pass holds at the operating point, so that the mirror nodes
* cannot move. The 1 Tohm low-pass does not load the mirror.
xcore g n cbh cbp cbn cbf vdd 0 cascode_inverter
rlive_h vbh cbh {1m + 1e15*frozen}
rlive_p vbp cbp {1m + 1e15*frozen}
rlive_n vbn cbn {1m + 1e15*frozen}
rlive_f vbf cbf {1m + 1e15*frozen}
rheld_h hbh cbh {1m + 1e15*(1 - frozen)}
rheld_p hbp cbp {1m + 1e15*(1 - frozen)}
rheld_n hbn cbn {1m + 1e15*(1 - frozen)}
rheld_f hbf cbf {1m + 1e15*(1 - frozen)}
ehbh hbh 0 fbh 0 1
ehbp hbp 0 fbp 0 1
ehbn hbn 0 fbn 0 1
ehbf hbf 0 fbf 0 1
rfbh vbh fbh 1e12
rfbp vbp fbp 1e12
rfbn vbn fbn 1e12
rfbf vbf fbf 1e12
cfbh fbh 0 1p
cfbp fbp 0 1p
cfbn fbn 0 1p
cfbf fbf 0 1p

* LOOP
* The gate has its dummies on B, which goes to G as in S6.
xs6 n g vdd 0 nbody pbody 0 transmission_gate
vnbody nbody 0 dc {vcom - 0.3}
vpbody pbody 0 dc {vcom + 0.3}
c3 g 0 3p

* START
* G and N are held at the start level through the operating point, and the
* hold opens within 10 ps of t = 0.
vstart start 0 dc {vcom}
vrelease release 0 pwl(0 1 10p 0)
shold_g start g release 0 hold
shold_n start n release 0 hold
.model hold sw vt=0.5 vh=0 ron=1m roff=1e14

* PROBES
* The trip point and Gm are taken from cores on a mirror of their own, so that
* the mirror of the loop carries exactly one core.
iprobe vdd probe_bias dc 5u
xprobe_mirror probe_bias pbh pbp pbn pbf vdd 0 bias_mirror
xtrip trip trip pbh pbp pbn pbf vdd 0 cascode_inverter

* G is driven and N is held, both at VM, so the AC current into N is Gm.
xgm drive held pbh pbp pbn pbf vdd 0 cascode_inverter
vdrive drive 0 dc {vcom} ac 1
vheld held 0 dc {vcom}

.options reltol={reltol} vntol={vntol} gmin=1e-15
.control
set numdgt=12
op
let trip_point = v(trip)
let above = trip_point + span
let below = trip_point - span
let small_start = trip_point + small
print trip_point
set trip_level = $&trip_point
set above_level = $&above
set below_level = $&below
set small_level = $&small_start

alter vdrive dc = $trip_level
alter vheld dc = $trip_level
ac lin 1 1k 1k
let transconductance = -real(i(vheld))
print transconductance

alter vstart dc = $above_level
tran 0.1n $&stop 0 $&maxstep
wrdata above.txt v(g)

alter vstart dc = $below_level
tran 0.1n $&stop 0 $&maxstep
wrdata below.txt v(g)

alter vstart dc = $small_level
tran 0.1n $&stop 0 $&maxstep
wrdata small.txt v(g)
.endc

.end
