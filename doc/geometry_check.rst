Geometry check
==============

Extraction and lvs do not notice every loss in a layout. signoff's lvs drops a device whose terminals all sit on one net, so a MiM dummy with both plates on VSS can go missing while lvs still matches, and a ring tap that is cut open still ties its well. ``isecap.geometry`` reads these properties from the built GDS instead. It flattens a copy of the cell, traces every shape through the kit's contacts, metals and vias with klayout.db, and names each net by the pin labels of the cell.

    python -m isecap.geometry build/sky130/cap_array.gds [more GDS files] [--kit sky130] [--cell cap_array]

The kit is taken from the name of the folder unless ``--kit`` is given, and the cell from the name of the file unless ``--cell`` is given. The figures are printed as ``name = value`` lines. Each miss is printed on stderr as ``geometry: CELL: ...`` and makes the command exit with 1. A file that cannot be read (missing, not GDS, without the cell, without any pin label) exits with 2. ``make geometry`` runs the command on every cell built under ``build/`` for each kit, and ``make test`` runs it between pytest and signoff.

MiM units
---------

A unit is a plate of the MiM layer. Its top plate is traced up through the MiM via and its bottom plate from the metal under it. A unit belongs to group X when its plates reach X_TOP and X_BOT, and it is a dummy when both reach VSS. Any other pair of nets is a miss.

The core is the grid spanned by the group units, and its pitch is the greatest common divisor of their spacings. Rows and columns are counted from 0 at the dummy row and column below and left of the core, the same numbering as the placement in ``isecap.circuits.cap_array``. The check asks for:

- every core place filled by exactly one group unit,
- a dummy on every place of the ring around the core, 2 (rows + columns) + 4 of them, and no dummy elsewhere,
- every group centroid exactly on the centre of the core, computed in integer database units from the plate centres.

The offset of each centroid is printed as an exact fraction of database units and as a distance in um, with the worst group last.

Guard rings
-----------

Each merged p+ or n+ tap is a ring. On SG13G2, which has no tap layer, a tap is an active area that no gate crosses, and it is n+ wherever pSD is not drawn. It must enclose exactly one opening, so a cut of one grid step is a miss. A closed ring must be rectangular and must hold at least one contact on each of its four sides, counted between the corners. Every NMOS gate must lie inside a closed p+ ring and every PMOS gate inside a closed n+ ring. A gate is an NMOS outside the n-well and a PMOS inside it.

The contact count on each side is printed, but only a side with no contact at all is a miss. A side thinned to a single contact passes.

MOS dummies
-----------

The MOS devices are extracted with klayout.db, and every device whose source and drain share a net is listed with its gate net. These are printed only. The dummies of transmission_gate have their gates on the clocks, and lvs compares them with the schematic.

Results
-------

The figures below are from ``make geometry`` in ``.ci/run`` on a clean clone of 4797cca, for transmission_gate on both kits and cap_array on SG13G2 on a clean clone of 90c179e, for guard_ring on SG13G2 on a clean clone of c40f98a, and for cascode_inverter and bias_mirror on SG13G2 from ``make geometry`` on commit 06cbe03. No cell has a miss.

.. list-table::
   :header-rows: 1

   * - Cell
     - MiM dummies
     - Centroids
     - Rings (contacts bottom, top, left, right)
     - Gates outside a ring
     - MOS dummies
   * - cap_array
     - 30 of 30 on the ring of the 5 x 8 core
     - C1 (8), C2 (8), C3 (24) at offset 0
     - none
     - none
     - none
   * - guard_ring
     - none
     - none
     - p+ on VSS (30, 30, 28, 28), n+ on VDD (33, 33, 32, 32)
     - none
     - none
   * - transmission_gate
     - none
     - none
     - p+ on NBODY (21, 21, 17, 17), p+ on VSS (33, 33, 54, 54), n+ on PBODY (21, 21, 22, 22)
     - 0 of 4 NMOS, 0 of 4 PMOS
     - 4, source and drain on B
   * - cascode_inverter
     - none
     - none
     - p+ on VSS (28, 28, 69, 69), n+ on VDD (96, 96, 82, 82)
     - 0 of 14 NMOS, 0 of 60 PMOS
     - none
   * - bias_mirror
     - none
     - none
     - p+ on VSS (18, 18, 60, 60), n+ on VDD (28, 28, 62, 62)
     - 0 of 6 NMOS, 0 of 13 PMOS
     - none
   * - cap_array, SG13G2
     - 30 of 30 on the ring of the 5 x 8 core, pitch 12.76 x 12 um
     - C1 (8), C2 (8), C3 (24) at offset 0
     - none
     - none
     - none
   * - guard_ring, SG13G2
     - none
     - none
     - p+ on VSS (29, 29, 28, 28), n+ on VDD (35, 35, 33, 33)
     - none
     - none
   * - transmission_gate, SG13G2
     - none
     - none
     - p+ on NBODY (20, 20, 9, 9), p+ on VSS (33, 33, 40, 40), n+ on PBODY for the isolbox (26, 26, 17, 17), n+ on PBODY (20, 20, 12, 12)
     - 0 of 4 NMOS, 0 of 4 PMOS
     - 4, source and drain on B
   * - cascode_inverter, SG13G2
     - none
     - none
     - p+ on VSS (40, 40, 72, 72), n+ on VDD (42, 42, 112, 112)
     - 0 of 9 NMOS, 0 of 13 PMOS
     - none
   * - bias_mirror, SG13G2
     - none
     - none
     - p+ on VSS (15, 15, 26, 26), n+ on VDD (18, 18, 18, 18)
     - 0 of 3 NMOS, 0 of 2 PMOS
     - none

Limits of the check
-------------------

- Only rectangular rings are read. Any other shape is a miss, not a pass.
- A gate counts as guarded by any closed ring of its kind, not only by the ring on its body net. A cut in the NBODY ring of transmission_gate is reported as an open ring, but its NMOS gates still sit inside the closed substrate ring on VSS and are not reported (``tests/test_sg13g2_geometry.py``).
- The fault dummy_ring_removed in both primitives configurations leaves every dummy out of cap_array, and ``make geometry`` must report 0 of 30 dummies.
