* switch: on-resistance and hold leakage of the transmission gate across the input span

* The wells sit at the edges of the span, the NMOS body at VCOM - span and the PMOS body
* at VCOM + span, so no junction of a held node is forward-biased at any level of the span.
* The output span of the kit comes from build/KIT/kit.sp, which the configuration includes.
.param itest=1u

* The default gmin of 1 pS across every junction would add a few pA to the leakage.
.option gmin=1e-15

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcom mid 0 dc {vdd/2}
vnbody nbody mid dc {-span}
vpbody pbody mid dc {span}
voffset b mid dc 0

* ON: a small current is forced from A to B while B is held at VCOM plus the offset,
* so the drop from A to B over that current is the on-resistance at that level.
xon a b vdd vss nbody pbody vss transmission_gate
iforce 0 force dc {itest}
vforce force a dc 0

* OFF: B of a second gate is held at the same level and A at the mirrored level, so the
* current into B is the leakage out of a held node with up to twice the span across the gate.
xoff mirror held vss vdd nbody pbody vss transmission_gate
eheld copy 0 b 0 1
vleak copy held dc 0
emirror mirror 0 vol='2*v(mid)-v(b)'

.dc voffset {-span} {span} 10m

.control
run
let ron_kohm = (v(a) - v(b)) / i(vforce) / 1000
let leak_pa = abs(i(vleak)) * 1e12
let offset = v(b) - v(mid)

* Largest value over the sweep, and the level where it occurs
let ron_peak = 0
let leak_peak = 0
let index = 1
while index < length(offset)
  if ron_kohm[index] > ron_kohm[ron_peak]
    let ron_peak = index
  end
  if leak_pa[index] > leak_pa[leak_peak]
    let leak_peak = index
  end
  let index = index + 1
end

let ron_max_kohm = ron_kohm[ron_peak]
let ron_max_offset_mv = offset[ron_peak] * 1000
let ron_mid_kohm = ron_kohm[(length(offset) - 1) / 2]
let leak_max_pa = leak_pa[leak_peak]
let leak_max_offset_mv = offset[leak_peak] * 1000
let levels = length(offset)
print levels ron_max_kohm ron_max_offset_mv ron_mid_kohm leak_max_pa leak_max_offset_mv
.endc

.end
