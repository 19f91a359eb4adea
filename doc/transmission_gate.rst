transmission_gate
=================

The gate is an nfet_01v8 on CK and a pfet_01v8 on CKB in parallel between A and B, with half-size dummies on the side that holds charge. The dummies are driven by the complementary clock, so they take up the channel charge that the switch releases when it opens. Each device is drawn as ``fingers`` fingers. With two fingers, B is the diffusion shared by the two gates, which halves its junction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``wn``, ``wp``
     - 4, 5.5 um
     - width of each NMOS and PMOS finger
   * - ``l``
     - 0.15 um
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
     - n-well of the PMOS, which is also the n-well ring over the deep n-well (``body="wells"``)
   * - VDD
     - PMOS body (``body="rails"``)
   * - VSS
     - substrate ring (``body="wells"``), or the NMOS body and its ring (``body="rails"``)

Body connection
---------------

With the bodies on the rails the gate has a dead band above mid-rail at ss. At 1.62 V and 0 C the NMOS threshold with its source near VCOM is 0.885 V and the PMOS threshold 1.02 V, so their sum exceeds VDD and neither device conducts well there. The first gate (8.5 um and 3.5 um, one finger) peaked at 44.8 kohm at VCOM + 90 mV, where the old three-level bench read 6.6 kohm at VCOM. Wider devices alone do not close the band. The new gate with its bodies on the rails still peaks at 30.7 kohm.

With ``body="wells"`` the NMOS is drawn in an isolated p-well. The deep n-well lies under both devices, the n-well ring reaches 0.4 um beyond its edge and 1.03 um inside it, and the PMOS sits in the upper part of that n-well. A p+ guard ring around the NMOS pair contacts the p-well (NBODY), and an n+ guard ring around the PMOS pair contacts the n-well (PBODY). A p+ ring on the substrate (VSS) surrounds the cell. The rings and their open sides are described in ``doc/guard_ring.rst``. PBODY must never be below NBODY, because the p-well to deep n-well junction would then conduct.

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

The stretch row switch_ron (at most 10 kohm) and the row switch_hold_leak (at most 10 pA) both pass. The cell measures 107.4 um2 against 58.1 um2 for the first gate (signoff drc on commit a3c9bc7), and drc, lvs and pex are clean with 8 devices matched, the four dummies among them. The guard rings bring it to 150.5 um2 (signoff run of .ci/run on commit 5cab306), where both rows still pass with the same figures to four digits (7.228 kohm at ss, 8.444 pA at ff).

Magic gives a device whose source and drain are one net, such as a dummy, the whole diffusion of that net on one terminal, while the switch devices keep their own share of B. The extracted netlist therefore counts the junction of B 1.7 times in area and about 4 times in sidewall. With the drawn areas the largest leakage at ff is 3.4 pA instead of 8.4 pA, and the junction capacitance of B is overstated by the same count in every transient run of the extracted cell. The p-well to deep n-well junction is extracted only as a capacitance, so no simulation of the extracted cell shows it turning on.

Switches of the integrator
--------------------------

S1 is the bootstrapped NMOS and has no transmission gate. For the others the table gives the levels that the switch conducts at and the on-resistance of the default gate at ss (1.62 V, 0 C) over that range, from ``studies/switch_body`` on commit e991f7e. The gates of the integrator will be sized one by one, so these figures apply to the default size.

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
