One nfet_01v8 with a reverse-biased drain and a forward-biased source junction

* run.py places the corner models, .temp and the device geometry (dev_w, dev_l,
* dev_ad, dev_pd, dev_as, dev_ps in um) below the title line.

.option gmin=1e-15

* BIAS
vbias bias 0 dc 0
erev drain 0 bias 0 1
efwd source 0 bias 0 -1

* REVERSE
* Drain above the body, source and gate on it, so the body current is the
* drain junction alone.
xreverse drain 0 0 body_reverse sky130_fd_pr__nfet_01v8 w={dev_w} l={dev_l}
+ ad={dev_ad} pd={dev_pd} as={dev_as} ps={dev_ps}
vbody_reverse body_reverse 0 dc 0

* FORWARD
* Source below the body, drain and gate on it. The channel conducts from the
* drain, and vdrain_forward reports that current.
xforward drain_forward 0 source body_forward sky130_fd_pr__nfet_01v8 w={dev_w} l={dev_l}
+ ad={dev_ad} pd={dev_pd} as={dev_as} ps={dev_ps}
vbody_forward body_forward 0 dc 0
vdrain_forward drain_forward 0 dc 0

.dc vbias 0 0.6 50m

.control
run
let reverse_pa = i(vbody_reverse) * 1e12
let forward_pa = -i(vbody_forward) * 1e12
let channel_ua = -i(vdrain_forward) * 1e6
wrdata junction.txt reverse_pa forward_pa channel_ua
.endc

.end
