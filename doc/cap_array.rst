cap_array
=========

The array holds the three capacitors of the integrator as groups of equal MiM units: C1 and C2 of 8 units and C3 of 24, 125 fF each (a drawn side of 7.755 um on SKY130, 124.98 fF at tt in the kit's model, and 9.075 um on SG13G2, 124.99 fF). The 40 units fill a 5 x 8 core, and every group is placed with point symmetry about the centre of the array, so that its centroid sits exactly there. A ring of 30 dummy units surrounds the core, with both plates of each dummy on VSS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Plate
     - Integrator node
   * - C1_TOP
     - top of C1
     - B
   * - C1_BOT
     - bottom of C1
     - A
   * - C2_TOP
     - top of C2
     - X
   * - C2_BOT
     - bottom of C2
     - Y (VOUT)
   * - C3_TOP
     - top of C3
     - G
   * - C3_BOT
     - bottom of C3
     - X
   * - VSS
     - dummies, shields, roof
     - VSS

Wiring
------

In P2 the summing node X is C1_TOP, C2_TOP and C3_BOT joined. A capacitance from A to any part of X adds to C1 and one from Y adds to C2, so the gain follows their difference. A capacitance from G to A or Y draws charge through C3 and moves X, and one from A to Y moves the floating Y in P1, which stays in C2. Couplings among B, X and G are harmless, because B is part of X in P2 and a coupling from G to X only adds to C3. The wiring therefore keeps each bottom-plate net away from every net but its own top plate and VSS:

- The top plate (met4) is drawn over the whole bottom plate (met3), including the strip beside the capm that carries the bottom-plate via. The met5 tracks that cross a unit see only top plates.
- Each bottom plate drops through a stacked via2 and via1 in that strip to its own met1 track. Each core row sits over a bundle of three tracks, one for each group, with a VSS track on both sides of every one and a met2 VSS roof over the whole bundle. The roof is opened only around each landing, so a track is covered everywhere except under its own via.
- The tracks end on met3 buses right of the array, with a VSS line between two buses. The roof runs under the buses, so a track that passes under the bus of another group stays covered.
- The top plates connect through via4 to met5 tracks over the units, which run to met4 buses left of the array. These only meet top-plate nets.

The roof must stay narrower than 3 um, where the wide-metal spacing rules of met2 would start, so the bundle holds at most three groups. The generator refuses a wider one with a LayoutError. The plates of neighbouring units still see each other across the gap of about 1.2 um that the MiM rules leave. Along rows the placement gives C1 and C2 the same number of C3 neighbours (14 each), along columns 8 and 6, which we take to be the source of most of the 0.65 fF difference between the A-to-X and Y-to-X figures below.

The roof and the shielded tracks add capacitance from the bottom plates to VSS. A and Y are driven in P2, so only the part on X matters. C3_BOT now has 189 fF to VSS, where the first array had 77 fF to VSS and another 116 fF to the A and Y tracks, which are AC ground for X in P2 as well. Outside the 8-unit plates of C1 and C2, the joined X node sees 376 fF to A, Y and VSS, against 367 fF in the first array (the bench's x_total_ff less x_g_ff and the two plates of 999.85 fF, at tt).

Measured figures
----------------

The figures come from ``signoff run signoff/primitives_sky130.toml`` on commit a9b6c7d (2026-12-24), from its extracted netlist and the ``ratio`` bench. The first array is that of commit f7fe82e, built in a worktree of that commit, extracted with ``signoff extract`` and run through the same bench.

Couplings between nets in Magic's extraction, in fF:

.. list-table::
   :header-rows: 1

   * - Pins
     - Nodes
     - First array
     - Rerouted
   * - C1_BOT to C3_BOT
     - A to X
     - 43.43
     - 7.70
   * - C1_BOT to C2_TOP
     - A to X
     - 1.07
     - 0.24
   * - C2_BOT to C3_BOT
     - Y to X
     - 72.15
     - 7.07
   * - C2_BOT to C1_TOP
     - Y to X
     - 1.03
     - 0.22
   * - C1_BOT to C2_BOT
     - A to Y
     - 51.24
     - 1.26
   * - C3_TOP to C1_BOT
     - G to A
     - 1.69
     - 0.24
   * - C3_TOP to C2_BOT
     - G to Y
     - 1.58
     - 0.22
   * - C1_BOT to C1_TOP
     - A to B, part of C1
     - 45.22
     - 45.26
   * - C2_BOT to C2_TOP
     - Y to X, part of C2
     - 45.20
     - 45.25
   * - C3_BOT to VSS
     - X to VSS
     - 76.83
     - 189.40

Bench figures at each corner, first array and rerouted:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - error_pct, plate to plate
     - at most 0.5 %
     - 0.028 / 0.003
     - 0.025 / 0.003
     - 0.033 / 0.004
   * - loop_error_pct
     - within +-0.5 %
     - -2.563 / 0.063
     - -2.274 / 0.056
     - -2.904 / 0.072
   * - g_coupling_ff
     - at most 3 fF
     - 1.69 / 0.24
     - 1.69 / 0.24
     - 1.69 / 0.24
   * - step_error_pct, no limit
     -
     - 1.691 / 0.173
     - 1.533 / 0.154
     - 1.869 / 0.196

The area of the cell went from 7030.2 um2 to 7099.4 um2.

``step_error_pct`` is the error of the integrator's step that the array alone causes with ideal switches and an ideal amplifier. It adds the A-to-Y term C_AY / C_Y and the G couplings to the loop figure. It is not a row of the specification, and it is listed on ``signoff/pending`` as a figure that no locked row holds. An ideal-switch transient of the integrator around the same netlists (``studies/array_in_the_loop``) agrees with it within 0.005 % at every corner, and shows that the first array, whose loop figure read -2.6 %, stepped 1.7 % high at tt.

The bench's C1, C2, loop, G, A-to-Y and step figures are compared with a hand calculation from the extracted netlist, unit count times 2 fF/um2 times (7.755 um + 0.15 um) squared plus the listed couplings, in ``tests/test_ratio_bench.py``. For the rerouted array at tt the hand values are 1053.03 fF for C1 and 1052.36 fF for C2 as X sees them, so a loop error of 0.0632 %, with 0.239 fF from G to A and 0.220 fF from G to Y, and the bench agrees with them within 0.01 %.

Mismatch
--------

The row ``cap_loop_ratio_mismatch`` of ``signoff/primitives_sky130.toml`` draws 40 fixed-seed samples of the MiM mismatch at each corner and holds the mean +-3 sigma of the loop error to the same +-0.5 %. In the run of commit a9b6c7d:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst sample
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt
     - 0.071 %
     - 0.036 %
     - 0.159 %
     - -0.038 %
     - 0.180 %
   * - ss
     - 0.063 %
     - 0.036 %
     - 0.151 %
     - -0.045 %
     - 0.172 %
   * - ff
     - 0.080 %
     - 0.037 %
     - 0.169 %
     - -0.030 %
     - 0.190 %

The worst sample and the sigma were read from the 40 run logs of each corner under ``build/signoff/primitives_sky130/spec/ratio``, and the bounds from ``spec/values.csv`` of the same run.

SG13G2
------

The same generator draws the array on SG13G2, where the MiM sits two levels higher. The layers are taken from the kit's stack around the plate:

.. list-table::
   :header-rows: 1

   * - Role
     - SKY130
     - SG13G2
   * - bottom-plate tracks and shields
     - met1
     - Metal3
   * - roof
     - met2
     - Metal4
   * - bottom plate and its buses
     - met3
     - Metal5
   * - plate and plate via
     - capm, via3
     - MIM, Vmim (the kit's cmim PCell)
   * - cut that joins the plates of a dummy
     - via3
     - TopVia1
   * - top plate and its buses
     - met4
     - TopMetal1
   * - top-plate tracks
     - met5
     - TopMetal2

The unit is sized from the cap_cmim model, whose capacitance is 1.5 fF/um2 of area plus 0.04 fF/um of perimeter at tt. A side of 9.075 um gives 123.53 fF of area and 1.45 fF of perimeter, 124.99 fF in all. A side taken from the area term alone (9.13 um) would give 126.5 fF, 1.2 % more. The pitch is 12.76 um along a row, set by the strip that holds the TopVia1 of a dummy inside 0.42 um of TopMetal1 and by the 1.64 um space of TopMetal1 between the top plates, and 12 um along a column, set by three TopMetal2 tracks of 2 um at a 4 um pitch. The array measures 11841 um2.

In the signoff run of .ci/run on commit 90c179e, on the extracted array:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - cap_ratio
     - 0.0013 %
     - 0.0012 %
     - 0.0014 %
   * - cap_loop_ratio
     - +0.067 %
     - +0.061 %
     - +0.074 %
   * - cap_g_coupling
     - 0.078 fF
     - 0.078 fF
     - 0.078 fF
   * - cap_step_error
     - +0.178 %
     - +0.164 %
     - +0.195 %

The unit at tt reads 126.36 fF in the ratio bench, 1.1 % above the model, because the top-plate cover of each unit also lies over its own bottom-plate strip. The plate-to-plate capacitance of C1 and C3 is compared with this hand calculation in ``tests/test_sg13g2_cap_array.py`` at tt and ss.

