SG13G2 rule scripts
===================

Two rules of the SG13G2 Layout Rules are measured by scripts of our own as well as by the kit's KLayout deck, which signoff's drc runs. ``make rules`` runs both scripts on every SG13G2 cell that ``make`` has built, and ``make test`` runs ``make rules``. Each script reads GDS files with klayout.db, takes every rule value from ``isecap/kits/sg13g2.py``, and prints the deck's name of each rule beside its own.

.. list-table::
   :header-rows: 1

   * - Script
     - Rule
     - Deck rules
   * - ``rules/lu_b.py``
     - every part of an N+ active area outside an n-well lies within 20 um of a substrate tie
     - LU.b
   * - ``rules/wide_space.py``
     - the space beside a wide line over a long parallel run: 0.22 um on Metal1 beside lines wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, both over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um
     - M1.e, M2.e to M5.e, M1.f, M2.f to M5.f, TM2.bR

Both thresholds are strict, as in the deck: a line exactly 0.3 um wide is not wide, and a run of exactly 1 um does not count.

Exit status
-----------

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every file passes
   * - 1
     - a file breaks the rule
   * - 2
     - a file cannot be checked: it is missing, is not GDS, holds no shape on an SG13G2 layer, holds a non-Manhattan shape on a layer the script reads, holds more than one top cell, uses a database unit other than 1 nm, or the script stops on an error

A file that holds SG13G2 shapes but no N+ area outside an n-well passes LU.b with "0 areas measured" printed. cap_array, which holds only metal, is such a cell.

LU.b
----

N+ active is Activ outside pSD and nSD:block, and a substrate tie is Activ inside pSD, both outside the n-well, as the deck derives them. The distance is the straight line from any point of the area to the nearest point of any tie. The farthest point of an area is not always a corner, for example the middle of a bar between two ties. The script therefore splits each area into rectangles and searches them by branch and bound. The distance to the ties changes by at most the distance moved, so a box whose centre lies d from the ties holds no point farther than d plus half its diagonal. The search stops within 0.5 nm of the largest distance, and the verdict is taken on a point inside the area. The script prints that distance, its point and the nearest tie.

Wide-line spacing
-----------------

The wide part of each line is found by shrinking the metal by half the width threshold and growing it back, which keeps exactly the parts of lines wider than the threshold. Each edge of that part that lies on the metal's own boundary is paired with every metal edge in front of it that faces it back, within 20 um, on the same polygon (a notch) or another one. A pair with other metal between its edges is kept as well, as the deck keeps it: a long line 0.56 um from a wide one over a 10.5 um run fails M1.f in both, though a narrow line between them covers 9 um of that run. The space is the gap between the two edges, and the run is the overlap of their projections. The smallest space among pairs whose run passes the threshold is printed with its place. A rule with no metal drawn, no wide line or no facing edge within 20 um says so.

Tests
-----

``tests/test_rules.py`` writes each case as a small GDS from ``tests/cases/rules.py``:

- LU.b at 19.9, 20.0 and 20.1 um from the tie, an area wholly beyond, two ties at different distances in both orders (the nearer one is reported), a bar whose far end lies 24 um away, a bar between two ties worst at its middle and a diagonal placement (each against the hypot of its drawn offsets, within 1 nm), N+ in an n-well, and an area with no tie at all.
- For each of the 11 wide-line rules, a space 5 nm below the rule (fails) and at the rule (passes), a run 5 nm below and above the run threshold, a line at and 5 nm above the width threshold, and the smaller of two spaces reported in both orders. A notch in a wide line and a drawn gap of 1.235 um are measured exactly.
- A missing file, a text file, a GDS with shapes on no SG13G2 layer, a slanted shape and two top cells each exit 2 with a message, never a pass.
- Every case is also run through the kit's deck in one run (tables latchup, metal1, metaln and topmetal2 with the recommended rules on), and for each case the deck's markers and the script must agree on pass or fail for every rule.

Disagreements with the deck
---------------------------

The deck and the scripts agree on every wide-line case and on the LU.b cases at 19.9, 20.0 and wholly beyond 20.1 um, at 45 degrees, in an n-well and without a tie. They disagree on four LU.b cases, which stay in ``tests/test_rules.py`` as listed misses and on ``signoff/pending`` as isecap:case:sg13g2_lu_b_deck. In each the deck passes and our script fails, and our script is right, because LU.b bounds the distance from any part of the area.

- The deck flags only an N+ area that touches nothing of the tie grown by 20 um, so an area is judged by its nearest part. It passes an area whose near edge lies 19.6 um and far edge 20.1 um from the tie, a bar from 4 to 24 um, and a bar between two ties whose middle lies 20.55 um from both.
- The deck grows the tie in 40 steps of 0.5 um with octagonal corners. The octagon is exact on the axes and at 45 degrees and reaches up to 20 / cos(22.5 deg) = 21.65 um in between, so it passes an area 20.4 to 21.0 um away at 17 degrees. A run outside CI at 22.5 degrees passed areas 20.2 to 21.4 um away and flagged one 21.7 um away.

Two differences have no case. The deck leaves inductor shapes out of the wide TopMetal2 lines, and the kit file has no inductor layer, so our script does not. The deck also pairs the edge where a wide part meets a narrow stub of the same line, which lies inside the metal, and our script pairs only edges on the metal's boundary.

Figures on the built cells
--------------------------

.. list-table:: From ``make rules`` in ``.ci/run`` on a clean clone of c40f98a, and for cascode_inverter and bias_mirror from ``make rules`` on commit 06cbe03
   :header-rows: 1

   * - Cell
     - LU.b, largest distance
     - Wide-line space, smallest
   * - guard_ring
     - no N+ area outside an n-well
     - no line wider than a threshold
   * - cap_array
     - no N+ area (metal only)
     - M4.e 8.49 um, M5.e 0.24 um (run 48.38 um, at the rule), M5.f 1.5 um (run 10.275 um); no wide line on Metal3 or TopMetal2
   * - transmission_gate
     - 1.73 um, to the NBODY ring
     - no line wider than a threshold
   * - cascode_inverter
     - 6.59 um, from 6 N+ areas to the VSS ring
     - no line wider than a threshold
   * - bias_mirror
     - 2.59 um, from 3 N+ areas to the VSS ring
     - no line wider than a threshold
