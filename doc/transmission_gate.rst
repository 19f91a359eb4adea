transmission_gate
=================

The gate is an NMOS on CK and a PMOS on CKB in parallel between A and B (nfet_01v8 and pfet_01v8 on SKY130, sg13_lv_nmos and sg13_lv_pmos on SG13G2), with half-size dummies on the side that holds charge. The dummies are driven by the complementary clock, so they take up the channel charge that the switch releases when it opens. Each device is drawn as ``fingers`` fingers. With two fingers, B is the diffusion shared by the two gates, which halves its junction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``wn``, ``wp``
     - 4, 5.5 um (SKY130); 2, 3 um (SG13G2)
     - width of each NMOS and PMOS finger
   * - ``l``
     - 0.15 um (SKY130); 0.13 um (SG13G2)
     - gate length
   * - ``fingers``
     - 2
     - fingers of each switch device
   * - ``dummies``
     - ``"B"``
     - node that carries the dummies (``"A"``, ``"B"`` or ``None``)
   * - ``body``
     - ``"wells"``
     - ``"rails"`` puts the bodies on VSS and VDD, ``"wells"`` brings them out as NBODY and PBODY

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - A, B
     - switch terminals
   * - CK, CKB
     - on while CK is high and CKB low
   * - NBODY
     - isolated p-well of the NMOS (``body="wells"``)
   * - PBODY
     - n-well of the PMOS, joined to the n-well ring of the isolated p-well (``body="wells"``)
   * - VDD
     - PMOS body (``body="rails"``)
   * - VSS
     - substrate ring (``body="wells"``), or the NMOS body and its ring (``body="rails"``)

Body connection
---------------

With the bodies on the rails the gate has a dead band above mid-rail at ss. At 1.62 V and 0 C the NMOS threshold with its source near VCOM is 0.885 V and the PMOS threshold 1.02 V, so their sum exceeds VDD and neither device conducts well there. The first gate (8.5 um and 3.5 um, one finger) peaked at 44.8 kohm at VCOM + 90 mV, where the old three-level bench read 6.6 kohm at VCOM. Wider devices alone do not close the band. The new gate with its bodies on the rails still peaks at 30.7 kohm.

With ``body="wells"`` the NMOS is drawn in an isolated p-well, which the section on the layout describes for each kit. A p+ guard ring around the NMOS pair contacts the p-well (NBODY), and an n+ guard ring around the PMOS pair contacts the n-well (PBODY), which also takes the n-well ring of the isolation. A p+ ring on the substrate (VSS) surrounds the cell. PBODY must never be below NBODY, because the p-well to deep n-well junction would then conduct.

We tie NBODY to VCOM - span and PBODY to VCOM + span in every switch of the integrator. The body effect of the NMOS then falls enough to close the band, while no junction of either device is forward-biased at any level of the span. A body at VCOM, or on the driven side, conducts more, but it forward-biases the junctions of a held node whenever that node sits away from the body. At ff and 85 C, 0.1 V of forward bias on one junction of a 4 um finger already passes 19 pA, and 0.3 V passes 3.2 nA, against the 10 pA that a held node may lose. The comparison of the four ties is in ``studies/switch_body``.

.. list-table:: Largest on-resistance over VCOM +-0.3 V and its offset from VCOM, ``studies/switch_body`` on commit e991f7e
   :header-rows: 1

   * - Gate and tie
     - tt
     - ss
     - ff
     - ss 85 C
     - ff 0 C
   * - first gate, rails
     - 3.68 kohm, +170 mV
     - 44.82 kohm, +90 mV
     - 1.43 kohm, +300 mV
     - 7.12 kohm, +110 mV
     - 1.86 kohm, +250 mV
   * - new gate, rails
     - 1.83 kohm, +100 mV
     - 30.67 kohm, +60 mV
     - 0.53 kohm, +220 mV
     - 3.93 kohm, +50 mV
     - 0.74 kohm, +180 mV
   * - new gate, VCOM -+ span
     - 0.92 kohm, +150 mV
     - 7.23 kohm, +80 mV
     - 0.42 kohm, +270 mV
     - 1.67 kohm, +80 mV
     - 0.52 kohm, +230 mV

Measured figures
----------------

The switch bench forces 1 uA from A to B at every 10 mV level of VCOM +-0.3 V, with the wells at the edges of the span, and holds B of a second, open gate at the same levels with A at the mirrored level. The bench sets gmin to 1e-15 S, because the default 1 pS across every junction would add 0.6 pA for each junction reverse-biased by 0.6 V. In the signoff run of commit e991f7e on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Ron (offset)
     - Ron at VCOM
     - Largest leakage out of B (offset)
   * - tt, 1.80 V, 27 C
     - 0.92 kohm (+150 mV)
     - 0.49 kohm
     - 0.03 pA (+300 mV)
   * - ss, 1.62 V, 0 C
     - 7.23 kohm (+80 mV)
     - 2.48 kohm
     - 0.01 pA (+300 mV)
   * - ff, 1.95 V, 85 C
     - 0.42 kohm (+270 mV)
     - 0.24 kohm
     - 8.44 pA (-300 mV)

The stretch row switch_ron (at most 10 kohm) and the row switch_hold_leak (at most 10 pA) both pass. The cell measures 107.4 um2 against 58.1 um2 for the first gate (signoff drc on commit a3c9bc7), and drc, lvs and pex are clean with 8 devices matched, the four dummies among them. With open guard rings it measured 150.5 um2 (signoff run of .ci/run on commit 5cab306). The floorplan below, shared with SG13G2, closes every ring and brings it to 227.5 um2 with 48.5 fF of wiring (signoff on commit 90c179e), where both rows keep the same figures to four digits (7.228 kohm at ss, 8.444 pA at ff).

Magic gives a device whose source and drain are one net, such as a dummy, the whole diffusion of that net on one terminal, while the switch devices keep their own share of B. The extracted netlist therefore counts the junction of B 1.7 times in area and about 4 times in sidewall. With the drawn areas the largest leakage at ff is 3.4 pA instead of 8.4 pA, and the junction capacitance of B is overstated by the same count in every transient run of the extracted cell. The p-well to deep n-well junction is extracted only as a capacitance, so no simulation of the extracted cell shows it turning on.

Layout
------

One floorplan serves both kits, and the kit's device module under ``isecap/layout/devices`` draws the transistors, the rings and the isolation. The NMOS switch has its gate bar below its fingers, and the NMOS dummy sits top-aligned to its right with its gate bar above. The PMOS group above is the mirror image. A and B cross the fingers of each switch on metal2 at a quarter and at three quarters of the finger width, so the A strap passes under the dummy. Four metal3 trunks right of the devices carry A, B, CK and CKB between the two groups, and the gate bars reach the clock trunks on metal2. Each group sits in a closed ring of its body, and the trunks cross the rings on metal3.

- SKY130: the fingers are drawn shapes. The isolated p-well is a deep n-well under an n-well ring 0.4 um beyond its edge and 1.03 um inside it, around the p+ ring. The n-well of the PMOS overlaps that ring, so the two wells are one.
- SG13G2: the fingers are the kit's nmos and pmos PCells, flattened into the cell, with a contacted poly bar added beyond the endcap. The isolated p-well is the kit's isolbox PCell, 0.59 um outside the p+ ring so that its nBuLay encloses the ring's active area by the 1.24 um of nmosi.b. The n-well of the PMOS keeps the 0.62 um of NW.b to the isolbox, and a metal1 strap joins the isolbox's contact ring to the n+ ring. Left out, the isolbox well floats, and lvs still matches while drc fails NW.b1, NBL.c and NBL.d. The rings are drawn as active area and metal1 with contacts, not with the ptap1 and ntap1 PCells, whose texts the kit's LVS reads as tap devices.

The kit's KLayout LVS extracts the isolbox as a device of three terminals (isolated p-well, nBuLay, substrate) and never joins its nBuLay terminal to the n-well ring, while signoff's lvs refuses the isolbox in a schematic. The layout therefore records the isolbox it drew, and the build writes it to ``build/sg13g2/transmission_gate.deck.spice`` with its area and perimeter to every digit. ``make kit-lvs`` adds it to the netlist for the kit's deck with the nBuLay on a net of its own.

SG13G2
------

The default gate on SG13G2 has two fingers of 2 um (NMOS) and 3 um (PMOS) at L = 0.13 um, with dummies of 1 um and 1.5 um. It was sized with the switch bench over VCOM +-0.2 V in 10 mV steps (41 levels) in ``studies/switch_sg13g2``. No dead band opens near VCOM = 0.54 V at ss: the on-resistance peaks 10 mV above VCOM, 1 % above its value there. The largest figures are from the signoff run of .ci/run on a clean clone of commit 90c179e, and Ron at VCOM from ``signoff sim signoff/primitives_sg13g2.toml switch`` on the same tree, both on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Ron (offset)
     - Ron at VCOM
     - Largest leakage out of B (offset)
   * - tt, 1.20 V, 27 C
     - 0.89 kohm (+50 mV)
     - 0.83 kohm
     - 10.16 pA (+200 mV)
   * - ss, 1.08 V, 0 C
     - 5.13 kohm (+10 mV)
     - 5.07 kohm
     - 2.00 pA (+200 mV)
   * - ff, 1.32 V, 85 C
     - 0.39 kohm (+150 mV)
     - 0.35 kohm
     - 69.83 pA (-200 mV)

The stretch row switch_ron passes at every corner. SG13G2 has no switch_hold_leak row, and its leakage is listed on ``signoff/pending`` as isecap:case:sg13g2_hold_leak. The leakage out of a held B grows with the gate area of the devices, with W and with L, and the dummies, which are on while the gate holds, carry more than half of it. The smallest gate that stays under 10 kohm at ss still leaks about 35 pA at ff, so the 10 pA of the SKY130 cell is out of reach here, and the droop of the held charge on SG13G2 has to be judged with its integrator. The cell measures 168.4 um2 with 14.8 fF of wiring, and drc, lvs, pex and the kit's KLayout LVS are clean.

Switches of the integrator
--------------------------

S1 is the bootstrapped NMOS and has no transmission gate. For the others the table gives the levels that the switch conducts at and the on-resistance of the default gate at ss (1.62 V, 0 C) over that range, from ``studies/switch_body`` on commit e991f7e. The gates of the integrator will be sized one by one, so these figures apply to the default size. The default gate fails as S6 and S7, because the capacitance between its terminals makes the integrator fail the gain-error and INL rows.

.. list-table::
   :header-rows: 1

   * - Switch
     - Connects
     - Levels while closed
     - Held side
     - Ron at ss
   * - S2
     - A - VCOM
     - from VIN (VCOM +-0.3 V) to VCOM
     - none
     - 7.23 kohm at worst, 2.48 kohm at VCOM
   * - S3
     - B - VCOM
     - VCOM
     - B
     - 2.98 kohm within VCOM +-10 mV
   * - S4
     - B - X
     - VCOM once the step has settled
     - B, X
     - 2.98 kohm within VCOM +-10 mV
   * - S5
     - X - VCOM
     - VCOM
     - X
     - 2.98 kohm within VCOM +-10 mV
   * - S6
     - G - N
     - VM of the core, taken as anywhere in VCOM +-0.3 V until the core is built
     - G
     - 7.23 kohm at worst
   * - S7
     - N - Y
     - VOUT, VCOM +-0.3 V
     - Y
     - 7.23 kohm at worst
   * - S8
     - Y - X
     - from VOUT to VCOM
     - Y
     - 7.23 kohm at worst, 2.48 kohm at VCOM

S2 and S4 together stay under the 20 kohm that the settling budget allows at mid-rail at ss. S3, S4 and S5 could take their bodies at VCOM for 1.11 kohm at VCOM, but X and B leave VCOM while the loop settles each P2, so we keep one pair of body levels for all seven switches. Nothing makes VCOM - span and VCOM + span yet, which ``signoff/pending`` lists as isecap:case:switch_body_bias. The margin of the edge ties is zero at the span ends, so a held node that goes beyond VCOM +-0.3 V forward-biases one of its junctions.
