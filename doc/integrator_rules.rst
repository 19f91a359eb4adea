Rules for the integrator parts still to be built
================================================

These rules came out of the second review of the plan. Each one binds a part that is not built yet, and each has its own row on ``signoff/pending`` until the part and its bench exist.

Clock and phases
----------------

P1 is the phase in which CLK is high. The user sees only CLK, so the port table states the timing in terms of CLK:

.. list-table::
   :header-rows: 1

   * - Event
     - CLK
   * - C3 auto-zero, C1 sampling, C2 reset when RST is high
     - high (P1, P1D, P1R)
   * - VIN sampled (S1 opens on P1D)
     - falling edge
   * - charge transfer into C2
     - low (P2, P2D)
   * - VOUT new and valid for the next stage
     - end of the low phase

RST is sampled only while CLK is high, because P1R = P1 AND RST. The phase generator, the benches and the Verilog-A model are all written to this table. The settling bench stretches P2 by stretching the low phase of CLK.

Output load
-----------

A next stage samples VOUT only during P2 of this stage, which is its own P1 on the inverted CLK, because a stage on the same CLK would join its empty C1 to Y while C2 floats and take half of the held charge. The benches therefore load VOUT with 1 pF that is reset to VCOM in P1 and joined to VOUT in P2, and the core is sized for the dip that this load puts on Y at the start of each P2. A plain 1 pF that stays charged is not a valid load for any bench.

Crossings
---------

Each crossing outside CI (ss at 85 C, ff at 0 C, ff at 85 C with the lowest supply, sf and fs at each supply end, passives against transistors, and -40 C) runs the ``transfer`` bench with its settling cycles, and its figures are held to the binding limits of the specification. The shortest bench alone does not use the span ends, where the gain of the core falls first.

Bootstrapped switch
-------------------

The ``bootstrap`` bench measures the voltage between every pair of terminals of every device, the body included. The NMOS devices that touch the boosted gate sit in isolated p-wells (deep n-well on SKY130) from the start, with their bodies tied so that every pair stays within the kit's limit (1.95 V on SKY130, 1.32 V on SG13G2). With the body at VSS, the gate of S1 at about 3.2 V (ff, 1.95 V, VIN = 1.275 V) would break the limit across gate and body.

Core on SG13G2
--------------

The core and its bias are shared between the kits only once a core is found that keeps A0 >= 2000 at both span ends at every corner on SG13G2, with 0.34 V left at each rail at ss. The cascoded inverter stacks probed so far fall short at every corner, and worst at ff, where the trip point puts the input devices deep into strong inversion. The probe and its figures are in ``studies/core_headroom``.
