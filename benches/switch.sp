* switch: on-resistance of the transmission gate across the input span

* Both devices on. A small current is forced from A to B while B is held at
* VCOM plus an offset, so the drop from A to B over that current is the
* on-resistance at that input level.
.param itest=1u

xdut a b ck ckb vdd vss transmission_gate
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vck ck 0 dc {vdd}
vckb ckb 0 dc 0
vcom mid 0 dc {vdd/2}
voffset b mid dc 0
iforce 0 a dc {itest}

* One point at each input level, so the largest over the sweep is the worst level.
.dc voffset -0.3 0.3 0.3

.meas dc ron_low_kohm find par('(v(a)-v(b))/itest/1000') at=-0.3
.meas dc ron_mid_kohm find par('(v(a)-v(b))/itest/1000') at=0
.meas dc ron_high_kohm find par('(v(a)-v(b))/itest/1000') at=0.3
.meas dc ron_max_kohm max par('(v(a)-v(b))/itest/1000')

.end
