Cascoded inverter core on SG13G2, open-loop gain at VCOM and the span ends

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
xmp1 p1 g vdd vdd sg13_lv_pmos w={wp} l={length} ng={ngp}
xmp2 n vbp p1 vdd sg13_lv_pmos w={wpc} l={length} ng={ngpc}
xmn2 n vbn n1 0 sg13_lv_nmos w={wnc} l={length} ng={ngnc}
xmn1 n1 g 0 0 sg13_lv_nmos w={wn} l={length} ng={ngn}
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
      let ids = @n.xmn1.nsg13_lv_nmos[ids]
      let vds_p1 = @n.xmp1.nsg13_lv_pmos[vds]
      let vds_p2 = @n.xmp2.nsg13_lv_pmos[vds]
      let vds_n2 = @n.xmn2.nsg13_lv_nmos[vds]
      let vds_n1 = @n.xmn1.nsg13_lv_nmos[vds]
      let sat_p1 = @n.xmp1.nsg13_lv_pmos[vdss]
      let sat_p2 = @n.xmp2.nsg13_lv_pmos[vdss]
      let sat_n2 = @n.xmn2.nsg13_lv_nmos[vdss]
      let sat_n1 = @n.xmn1.nsg13_lv_nmos[vdss]
      let vov_p1 = @n.xmp1.nsg13_lv_pmos[vgs] - @n.xmp1.nsg13_lv_pmos[vth]
      let vov_p2 = @n.xmp2.nsg13_lv_pmos[vgs] - @n.xmp2.nsg13_lv_pmos[vth]
      let vov_n2 = @n.xmn2.nsg13_lv_nmos[vgs] - @n.xmn2.nsg13_lv_nmos[vth]
      let vov_n1 = @n.xmn1.nsg13_lv_nmos[vgs] - @n.xmn1.nsg13_lv_nmos[vth]
      echo "point $&vbn_value $&vbp_value $level $&gain $&ids $&vds_p1 $&vds_p2 $&vds_n2 $&vds_n1 $&sat_p1 $&sat_p2 $&sat_n2 $&sat_n1 $&vov_p1 $&vov_p2 $&vov_n2 $&vov_n1"
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
