guard_ring
==========

A guard ring is a closed tap around a rectangular opening, contacted all round (to li on SKY130, to Metal1 on SG13G2). A p+ ring sits on the substrate or an isolated p-well and ties it. An n+ ring sits in an n-well annulus and ties that well. The ring has no device, so its schematic holds only the tie nets.

``isecap.layout.guard_ring.place`` (SKY130) and ``ring`` in the kit's device module (SG13G2) draw one ring around a given opening as a cell of its own, named ``guard_ring_<kind>_<width>_<height>`` in nm, and place it in the caller's top cell. Every ring around the devices of transmission_gate, cascode_inverter and bias_mirror is placed this way on both kits, and none of these cells draws a tap of its own. The one exception is the contact ring of the isolbox PCell on SG13G2, which belongs to the isolation. The caller labels the ring's net in its top cell.

.. list-table::
   :header-rows: 1

   * - Parameter of ``place``
     - Meaning
   * - ``kind``
     - ``"p"`` (p+ tap) or ``"n"`` (n+ tap in n-well)
   * - ``opening``
     - the box inside the tap, in nm
   * - ``open_sides``
     - SKY130 only, sides drawn without met1, so that met1 wires can cross them; their licons stay

On SKY130 the tap, li and met1 are 0.29 um wide. The top and bottom sides carry contacts from end to end, and the left and right sides a full cut space past them. The n-well of an n+ ring reaches 0.275 um beyond the tap on both sides, which keeps the 0.18 um enclosure and brings the annulus to 0.84 um.

The opening must be at least 0.63 um each way in a p+ ring, so that its implant hole keeps the implant spacing, and 1.82 um in an n+ ring, so that the hole in its n-well keeps the n-well spacing. A smaller box is refused with a message that gives the limit.

On SG13G2 a ring is Activ and Metal1, 0.30 um wide, with a row of contacts along every side. The p+ ring takes pSD 0.03 um beyond both edges of its Activ (pSD.c1). The n+ ring has no implant of its own, because Activ outside pSD is n+, and sits in an n-well annulus that reaches 0.24 um beyond both edges (NW.e), 0.78 um wide in all. The rings are drawn from these layers rather than with the kit's ptap1 and ntap1 PCells, whose texts the kit's LVS reads as tap devices. The opening must be at least 0.37 um each way in a p+ ring (pSD.b across its implant hole) and 1.1 um in an n+ ring (NW.b across the hole in its well).

.. list-table:: Space from the tap of one ring to the tap of the next ring out
   :header-rows: 1

   * - Inner, outer
     - SKY130
     - SG13G2
   * - p+, n+ or n+, p+
     - 0.405 um
     - 0.48 um (NW.e and NW.f)
   * - p+, p+
     - 0.63 um
     - 0.37 um (pSD.b)
   * - n+, n+
     - 1.82 um
     - 2.28 um (NW.b1, wells on different nets)

A p+ ring between two n+ rings is moved out until the two wells keep the space of wells on different nets: 1.27 um on SKY130 (nwell.2a) and 1.8 um on SG13G2 (NW.b1). Before this rule the SKY130 cell with rings n+, p+, n+ put its wells 0.55 um apart, and the kit's KLayout deck reported nwell.2a.

Cell
----

The cell ``guard_ring`` built for sign-off holds two concentric rings around a 10 x 10 um box, a p+ ring on VSS inside and an n+ ring on VDD outside it, at the space of the table above.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``width``, ``height``
     - 10, 10 um
     - opening inside the innermost tap
   * - ``rings``
     - ``(("p", "VSS"), ("n", "VDD"))``
     - kind and net of each ring, from the inside out

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VSS
     - p+ ring, substrate
   * - VDD
     - n+ ring and its n-well

Rings in the device cells
-------------------------

- transmission_gate: a p+ ring on NBODY around the NMOS switch and dummy, inside the isolated p-well, and an n+ ring on PBODY around the PMOS pair. Both are closed, and the trunks that join the two groups cross them on the third routing metal. The floorplan is shared by both kits. A p+ ring on VSS surrounds the whole cell. With ``body="rails"`` the inner rings are on VSS and VDD and the outer ring is left out.
- cascode_inverter and bias_mirror: an n+ ring on VDD around the PMOS rows, filled with n-well, and a p+ ring on VSS around the NMOS rows. Each ring reaches its met3 trunk by a met1 stub from the left ends of its top and bottom sides.

Every device outline keeps 0.525 um to the tap of its ring. The rings cost area:

.. list-table:: Cell areas from signoff drc, before the rings (commit c37bb0d) and with them (signoff run of .ci/run on commit 5cab306)
   :header-rows: 1

   * - Cell
     - before
     - with rings
   * - transmission_gate
     - 107.4 um2
     - 150.5 um2
   * - cascode_inverter
     - 2216 um2
     - 2283 um2
   * - bias_mirror
     - 619 um2
     - 671 um2

Sign-off
--------

In ``signoff run signoff/primitives_sky130.toml`` guard_ring passes drc and pex (13.6 fF between the two rings). signoff's lvs refuses a schematic with no device, so the lvs item of guard_ring stays on ``signoff/pending``. In its place ``tests/test_guard_ring.py`` extracts the cell with ``signoff extract`` and checks that the only nets are VSS and VDD, with no device and nothing but capacitance between them. The rings inside the three device cells pass lvs as part of those cells.

In ``signoff run signoff/primitives_sg13g2.toml`` (``.ci/run`` on a clean clone of c40f98a) guard_ring passes drc and pex with an area of 159.77 um2, and ``signoff run --only pex -v`` on that clone gives 4.97 fF between the two rings. Its lvs item is pending for the same reason, and ``tests/test_sg13g2_guard_ring.py`` checks its extracted nets in the same way. The kit's KLayout LVS extracts no circuit from a cell without devices, so ``make kit-lvs`` leaves the cell out and prints that it does. The rings of transmission_gate pass signoff's lvs and the kit's LVS as part of that cell.

The tests also check that each ring's tap is one closed loop whose hole holds the opening (a gap of one grid step fails), that licons run along every side, and that every diffusion of the three device cells lies inside a ring of its body's kind.

Not done
--------

- The drc of the variants that sign-off does not build (``body="rails"``, no dummies, dummies on A, and five concentric rings at the smallest opening) was run once with the kit's KLayout deck and Magic's full rules outside CI, and both were clean. No test repeats it. With the shared floorplan of transmission_gate, its variants (dummies on A with two fingers, bodies on the rails with three fingers, one finger without dummies) were run through signoff's drc and lvs once more on both kits, on the tree of commit a1a6f35, and all were clean. On SG13G2 the kit's LVS matches them in ``tests/test_sg13g2_transmission_gate.py``.
- cap_array has no diffusion and no ring.
- On SG13G2 the kit's KLayout DRC deck (all rules of its default tables) was run once outside CI on three variants of the cell, and all were clean: the default, five rings (p+, p+, n+, n+, p+) around the smallest opening, and rings n+, p+, n+. The third reported NW.b1 until the wells were moved apart as above.
- The kit's KLayout LVS extracts no circuit from a cell without devices, so ``make kit-lvs`` leaves guard_ring out and prints that it does. The extraction test stands in, as it does for signoff's lvs.
