Cascoded inverter core on SKY130, open-loop gain at VCOM and the span ends

* run.py places the corner library, .temp and the size and grid parameters
* below the title line, so this deck is not run on its own.

.param vcom={vdd/2}
.csparam vcom={vdd/2}
.csparam span={span}
.csparam vbn_start={vbn_start}
.csparam vbn_step={vbn_step}
.csparam vbn_count={vbn_count}
.csparam vbp_start={vbp_start}
.csparam vbp_step={vbp_step}
.csparam vbp_count={vbp_count}

* SUPPLY AND CASCODE BIAS
vdd vdd 0 {vdd}
vbp vbp 0 {vbp_start}
vbn vbn 0 {vbn_start}

* CORE
xmp1 p1 g vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length}
xmp2 n vbp p1 vdd sky130_fd_pr__pfet_01v8 w={wpc} l={length}
xmn2 n vbn n1 0 sky130_fd_pr__nfet_01v8 w={wnc} l={length}
xmn1 n1 g 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length}
cload n 0 1p

* DC SERVO ON THE INPUT
* The servo holds N at the target through a 1 GH choke, while the 1 F
* capacitor ties G to the AC source, so the loop is open at 10 Hz.
* The tanh limit and the nodeset keep the operating point away from a
* latched solution with G far outside the rails.
vtarget target 0 {vcom}
bservo drive 0 v={vcom + 0.4*tanh(1e4*(v(n) - v(target))/0.4)}
lservo drive g 1e9
cstim g stim 1
vstim stim 0 dc 0 ac 1
.nodeset v(g)={vcom} v(n)={vcom}

.control
let i = 0
while i lt vbn_count
  let j = 0
  while j lt vbp_count
    let vbn_value = vbn_start + i*vbn_step
    let vbp_value = vbp_start + j*vbp_step
    alter vbn dc = vbn_value
    alter vbp dc = vbp_value
    foreach level -1 0 1
      alter vtarget dc = vcom + $level*span
      ac lin 1 10 10
      let gain = mag(v(n))/mag(v(g))
      let ids = abs(@m.xmn1.msky130_fd_pr__nfet_01v8[id])
      let vds_p1 = abs(@m.xmp1.msky130_fd_pr__pfet_01v8[vds])
      let vds_p2 = abs(@m.xmp2.msky130_fd_pr__pfet_01v8[vds])
      let vds_n2 = abs(@m.xmn2.msky130_fd_pr__nfet_01v8[vds])
      let vds_n1 = abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vds])
      let sat_p1 = abs(@m.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
      let sat_p2 = abs(@m.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
      let sat_n2 = abs(@m.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
      let sat_n1 = abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
      let vov_p1 = abs(@m.xmp1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmp1.msky130_fd_pr__pfet_01v8[vth])
      let vov_p2 = abs(@m.xmp2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmp2.msky130_fd_pr__pfet_01v8[vth])
      let vov_n2 = abs(@m.xmn2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xmn2.msky130_fd_pr__nfet_01v8[vth])
      let vov_n1 = abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xmn1.msky130_fd_pr__nfet_01v8[vth])
      echo "point $&vbn_value $&vbp_value $level $&gain $&ids $&vds_p1 $&vds_p2 $&vds_n2 $&vds_n1 $&sat_p1 $&sat_p2 $&sat_n2 $&sat_n1 $&vov_p1 $&vov_p2 $&vov_n2 $&vov_n1"
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
