cascode_inverter and bias_mirror
================================

The amplifier of the integrator is a cascoded CMOS inverter with a current limit. Six devices are stacked from VDD to VSS: a PMOS header on VBH, the input PMOS on G, a cascode PMOS on VBP, a cascode NMOS on VBN, the input NMOS on G and an NMOS footer on VBF. Both inputs sit on G, so the stack biases itself at its trip point VM when G is shorted to N. The bias_mirror turns the 5 uA of IBIAS into the four gate voltages. Exactly one of header and footer limits the current, and the mirror drives the other one fully on.

This is the ``limited`` topology, which SKY130 uses. On SG13G2 no current limit keeps VM near VCOM, and the cells are built from the ``boosted`` topology, a plain cascoded inverter whose cascodes are regulated by amplifiers of their own (`SG13G2 core`_). The generators take the topology as a parameter, and each kit has its own default.

Choice of the limiting device
-----------------------------

On SKY130 the header limits. We compared the two choices at the schematic level before sizing, and three reasons decided it:

- With the header limiting, VM is the VGS of the input NMOS at the limit current, which hardly depends on VDD. The inverter bench gives dVM/dVDD of 0.035 at tt and 0.007 at ff, against the 0.71 and 0.99 of a limiting footer in the plan's review (finding 18). C3 passes whatever VM does into every step, so this is the choice for the PSRR row.
- VM stays between 0.60 and 0.65 V at all three corners, because the limited NMOS sets it at tt and ff and the natural trip point lands in the same place at ss. It lies below VCOM, so \|VOUT - VM\| reaches 0.67 V at the top of the ff span, and the gain target grows with it (below).
- The pfet_01v8 threshold of about 1 V leaves the PMOS half of the stack enough room above VM. The input PMOS stays saturated while its drain is below VM + \|Vtp\|, which keeps the top of the span in reach with a saturated cascode at every corner. The bottom of the span is easy for the NMOS side with VM near 0.6 V.

The parameter ``limit`` says which device limits. The core's netlist is the same for both values, and the mirror changes which gate it biases and which it ties.

Core
----

.. list-table::
   :header-rows: 1

   * - Device
     - Default (finger width / length, fingers)
     - Role
   * - ``header``
     - 8 / 1 um, 24
     - limits the current at tt and ff, in triode at ss
   * - ``pmos``
     - 8 / 1 um, 24
     - input PMOS
   * - ``pcascode``
     - 8 / 1 um, 12
     - cascode PMOS
   * - ``ncascode``
     - 8 / 1 um, 4
     - cascode NMOS
   * - ``nmos``
     - 4 / 1 um, 6
     - input NMOS, which carries the gain while the header limits
   * - ``footer``
     - 8 / 1 um, 4
     - driven fully on by the mirror

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - G
     - input, both input gates
   * - N
     - output
   * - VBH, VBP, VBN, VBF
     - gates of header, cascode PMOS, cascode NMOS and footer, from the bias_mirror
   * - VDD, VSS
     - supply; the PMOS bodies sit on VDD and the NMOS bodies on VSS

The input PMOS is twice the width that the first sizing gave, because at 96 um it needed nearly all of VDD - VM for its own VSG at tt and left the header at the edge of saturation. At 192 um the header keeps 46 mV at tt and the natural current at ss rises to 5.5 uA, which gives 163 uS there.

bias_mirror
-----------

IBIAS is sunk into the cell by an NMOS diode (``reference``), and three NMOS copies of it pull 5 uA each from the other branches.

- A PMOS diode of a quarter of the header's width gives VBH, so the header caps the core near 4 x IBIAS = 20 uA. A copy of that diode feeds the VBN branch.
- A long, narrow NMOS diode (1 / 4 um) gives VBN. At 5 uA its VGS is 0.97 to 1.01 V over the three corners.
- An NMOS source follower (2 x 8 / 1 um) on VBN gives VBP, one VGS lower, at 0.32 to 0.36 V.
- A small PMOS with its gate on VSS ties VBF to VDD.

With ``limit = "footer"`` a second PMOS copy feeds an NMOS diode (``fdiode``) on VBF, and an NMOS with its gate on VDD ties VBH to VSS. That variant is generated and drawn but not sized or signed off. The mirror draws 19.4 to 20.1 uA from VDD, IBIAS included.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - IBIAS
     - 5 uA sunk into the cell from VDD
   * - VBH, VBP, VBN, VBF
     - bias outputs to the core
   * - VDD, VSS
     - supply

Layout
------

Both cells are drawn by ``isecap.layout.rows``, which places one multi-finger row per device, the PMOS rows inside an n+ guard ring on VDD filled with n-well, and the NMOS rows inside a p+ guard ring on VSS (``doc/guard_ring.rst``). Each row takes its source and drain on two met2 straps over its diffusion and its gate on a third strap beside the gate contacts. Every net runs on its own met3 trunk on the left of the rows, and the ports are labelled on the trunks. The row widths differ a lot, so the core was 2216 um2 for about 730 um2 of device area, and the mirror 619 um2 (commit 7226aea). The rings bring them to 2283 um2 and 671 um2 (signoff run of .ci/run on commit 5cab306), and the inverter bench gives the same figures as on commit 7226aea to the digits printed below.

Sign-off figures
----------------

The ``inverter`` bench (``benches/inverter.py``) runs the extracted core on the extracted mirror with 5 uA from VDD into IBIAS and 1.6 pF on N. It tells the topology by the core's ports and the kit by its device models, and sweeps the kit's span. A servo holds N at each level of VCOM +-0.3 V on SKY130 and VCOM +-0.2 V on SG13G2 in 10 mV steps, and at every level the bench takes the operating point, the gain at 10 Hz and the unity-gain frequency. The effective Gm is the unity-gain frequency times 2 pi x 1.6 pF. The saturation margin is Vds - Vdsat of every finger of the input and cascode devices. A second deck finds VM with G tied to N, its distance from VCOM = VDD / 2, dVM/dVDD from VDD +-10 mV, and, for the limited core, the natural current of a core whose header and footer are both fully on. The bench also sums the extracted capacitors between G and N (``c_gn_ff``). A schematic has none, and then the figure is not printed, so a row on it fails.

The figures below come from ``signoff run signoff/primitives_sky130.toml`` on commit 7226aea, in which the two cells are drc, lvs and pex clean. The gain row of the locked limits asks 66 dB. The project's own rows ask 73.1 dB (4500 V/V), at least 80 uS, at most 40 uA in the core, a positive saturation margin and at most 25 uA in the mirror.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.95 V, 85 C
   * - lowest gain over the span
     - 82.09 dB at -300 mV
     - 83.55 dB at -300 mV
     - 82.09 dB at -300 mV
   * - gain at VCOM - 0.3 V, VCOM + 0.3 V
     - 82.09, 86.58 dB
     - 83.55, 88.74 dB
     - 82.09, 85.96 dB
   * - effective Gm, lowest over the span
     - 336 uS
     - 166 uS
     - 286 uS
   * - core current, largest over the span
     - 18.8 uA
     - 4.85 uA
     - 20.1 uA
   * - natural current (header and footer fully on)
     - 54.2 uA
     - 5.54 uA
     - 168.9 uA
   * - header Vds - Vdsat at VM
     - 46 mV
     - -55 mV (triode)
     - 278 mV
   * - VM
     - 0.648 V
     - 0.613 V
     - 0.605 V
   * - dVM/dVDD
     - 0.035
     - 0.394
     - 0.007
   * - smallest saturation margin of input and cascode devices
     - 150 mV
     - 120 mV
     - 53 mV
   * - mirror supply current
     - 19.8 uA
     - 19.4 uA
     - 20.1 uA
   * - VBH, VBP, VBN
     - 0.794, 0.331, 0.990 V
     - 0.554, 0.319, 1.009 V
     - 1.058, 0.363, 0.974 V

At ss the natural current lies below the limit, so the header sits in triode and VM follows VDD as in a plain inverter, which is where dVM/dVDD of 0.39 comes from. The gain target follows the largest \|VOUT - VM\|, which is 0.67 V at the top of the ff span. The plan asks 3500 V/V where that distance is 0.52 V, so the own row asks 3500 x 0.67 / 0.52, about 4500 V/V.

Limit over temperature
----------------------

``signoff sim signoff/primitives_sky130.toml inverter --at temp=0,85`` runs the same bench at 0 C and 85 C at each corner on the extracted cells, on commit 7226aea:

.. list-table::
   :header-rows: 1

   * - Corner
     - Natural current
     - Core current
     - Header Vds - Vdsat
     - Lowest gain
     - Gm
     - dVM/dVDD
   * - tt 0 C
     - 36.9 uA
     - 17.5 uA
     - 7 mV
     - 83.40 dB
     - 372 uS
     - 0.115
   * - tt 85 C
     - 94.3 uA
     - 19.6 uA
     - 136 mV
     - 79.95 dB
     - 288 uS
     - 0.011
   * - ss 0 C
     - 5.54 uA
     - 4.85 uA
     - -55 mV
     - 83.55 dB
     - 166 uS
     - 0.394
   * - ss 85 C
     - 29.7 uA
     - 16.4 uA
     - -13 mV
     - 73.64 dB
     - 301 uS
     - 0.185
   * - ff 0 C
     - 111.9 uA
     - 19.5 uA
     - 142 mV
     - 83.26 dB
     - 348 uS
     - 0.010
   * - ff 85 C
     - 168.9 uA
     - 20.1 uA
     - 278 mV
     - 82.09 dB
     - 286 uS
     - 0.007

Where the natural current is below the limit (ss 0 C) the header sits in triode, and where it is well above (tt 85 C, ff) the header is saturated and caps the core near 20 uA. The footer is fully on in every run, with VBF at VDD. Two combinations sit at the knee of the header: at tt 0 C it keeps only 7 mV, and at ss 85 C it already cuts the current from 29.7 to 16.4 uA while it is 13 mV short of saturation. There the limit is soft and dVM/dVDD rises to 0.12 and 0.19. The lowest gain of all six, 73.64 dB at ss 85 C, still meets the own row. Both knee cases stand on ``signoff/pending`` as isecap:case:limiter_knee.

Loop checks
-----------

``studies/core_loop`` runs the schematic cells in the two loops of the integrator with ideal switches, outside CI. Its figures are in its own note, rerun on commit 7226aea.

- Auto-zero, with G shorted to N through a closed transmission_gate and 3 pF on G, from 0.3 V above and below VM: G is within 0.1 mV of VM after 94 to 182 ns against the 450 ns allowed, at ss, tt and ff.
- P2 settling, with C1 = C2 = 1 pF, C3 = 3 pF, 50 fF at X, 20 kohm in series with C1 and the switched 1 pF load: a 20 mV step at the bottom and the top of the span is within 0.1 % after at most 377 ns (ss, top), against 470 ns. The error at 470 ns is at most 0.011 %.

The study also found that VM at ff (0.605 V) lies 71 mV below VCOM - span, where the transmission gates take their NMOS well. S6 on G and N would then forward-bias its junctions by 71 mV, so S6 needs its well at or below VM. That case is on ``signoff/pending`` as isecap:case:s6_body_below_vm.

SKY130 trip point and G-to-N capacitance
----------------------------------------

The bench prints two figures that SKY130 has no row for yet. ``signoff sim signoff/primitives_sky130.toml inverter`` on commit 06cbe03 gives VM 252, 197 and 370 mV below VCOM at tt, ss and ff, and 1.69 fF from G to N. The plan holds VM within VCOM +-0.1 V and the core to 0.05 fF, and both stand on ``signoff/pending`` as isecap:case:sky130_core_window.

SG13G2 core
-----------

On SG13G2 a current-limited stack kept its trip point within VCOM +-0.1 V only with a narrow input NMOS near its limit current, and then lost the top of the span, and fixed cascode gates lost both span ends. ``studies/core_sg13g2`` tried four cores of sg13_lv devices and chose the ``boosted`` one: the plain cascoded inverter, whose VM follows VDD / 2, with each cascode gate driven by a level-shifted amplifier. On the NMOS side a PMOS follower (``follower_n``, fed by ``source_n``) lifts n_drain, the node under the NMOS cascode, into the gate of an NMOS common source (``amplifier_n``, loaded by ``load_n``) that drives the cascode gate. The PMOS side is the mirror image. n_drain is the VGS of the common source less the VSG of the follower, so the two thresholds cancel and the node sits 0.2 to 0.3 V from its rail at every corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Default (finger width / length, fingers)
     - Role
   * - ``pmos``
     - 3.25 / 1 um, 2
     - input PMOS
   * - ``pcascode``
     - 10 / 1 um, 4
     - cascode PMOS, gate on p_gate
   * - ``ncascode``
     - 10 / 2.5 um, 4
     - cascode NMOS, gate on n_gate
   * - ``nmos``
     - 1 / 0.5 um, 1
     - input NMOS
   * - ``follower_n``, ``source_n``
     - 10 / 1 um, 4 and 1 / 12 um, 1
     - PMOS follower of n_drain and its current source on VBP
   * - ``amplifier_n``, ``load_n``
     - 1.5 / 12 um, 1 and 1 / 3 um, 1
     - NMOS common source that drives n_gate, and its load on VBP
   * - ``follower_p``, ``sink_p``
     - 4 / 1 um, 1 and 1 / 8 um, 1
     - NMOS follower of p_drain and its current sink on VBN
   * - ``amplifier_p``, ``load_p``
     - 6 / 4 um, 1 and 1 / 8 um, 1
     - PMOS common source that drives p_gate, and its load on VBN

The short input NMOS has a higher threshold at ff than one of 1 um, which lowers its Vdsat by about 30 mV. The pins are G, N, VBN, VBP, VDD and VSS, and the bodies sit on the rails. The SG13G2 bias_mirror sinks IBIAS into an NMOS diode (``reference``, 2 / 4 um), whose copy feeds the PMOS diode on VBP (``pdiode``, 2 / 4 um), and a copy of that diode feeds an NMOS diode on VBN of the reference's size. IBIAS sees only its reference diode.

Both cells are drawn by ``isecap.layout.rows`` with the kit's SG13_dev PCells. The trunk of G sits right of the devices and that of N left, so that no strap of one crosses the other's trunk, and the cascode PMOS row sits above the input PMOS, so that the strap of N does not pass along the gate bar of G. In ``signoff extract`` runs of a trial stack of this kind, every trunk on the left gave 3.5 fF from G to N, the two trunks apart 0.08 fF, and the trunks apart with the two PMOS rows swapped 0.003 fF. The core is 1305 um2 and the mirror 156 um2.

The figures below come from ``signoff run signoff/primitives_sg13g2.toml`` in ``.ci/run`` on commit 06cbe03, in which both cells are drc, lvs and pex clean, and the kit's KLayout LVS matches them. The locked stretch row asks 66 dB. The project's own rows ask 68.9 dB (2800 V/V), at least 80 uS, at most 40 uA for the core with its amplifiers, VM within VCOM +-100 mV, at most 0.05 fF from G to N and at most 25 uA in the mirror.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.20 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 85 C
   * - lowest gain over VCOM +-0.2 V
     - 76.92 dB at -200 mV
     - 85.66 dB at -200 mV
     - 70.10 dB at -200 mV
   * - gain at VCOM - 0.2 V, VCOM + 0.2 V
     - 76.92, 76.99 dB
     - 85.66, 87.53 dB
     - 70.10, 71.88 dB
   * - effective Gm, lowest over the span
     - 158 uS
     - 148 uS
     - 130 uS
   * - current of core and amplifiers, largest over the span
     - 26.2 uA
     - 13.9 uA
     - 38.5 uA
   * - VM, and against VCOM
     - 0.558 V, -42 mV
     - 0.514 V, -26 mV
     - 0.580 V, -80 mV
   * - dVM/dVDD
     - 0.434
     - 0.490
     - 0.321
   * - smallest Vds - Vdsat of input and cascode devices
     - -95 mV at +200 mV
     - 2 mV at +200 mV
     - -235 mV at +200 mV
   * - capacitance from G to N
     - 0.009 fF
     - 0.009 fF
     - 0.009 fF
   * - mirror supply current
     - 14.8 uA
     - 14.3 uA
     - 15.2 uA
   * - VBN, VBP
     - 0.453, 0.376 V
     - 0.487, 0.229 V
     - 0.420, 0.529 V

Every row is met at all three corners. The input devices run in triode at the span ends at tt and ff, because VM near VCOM leaves each input device about 0.4 V of Vdsat at ff against the 0.46 V below the span. The regulated cascodes keep the output resistance, so the gain holds, but SG13G2 has no saturation row. The trip point at ff lies 20 mV inside the window and the current 1.5 uA under its row, and no mismatch run has been made. These margins stand on ``signoff/pending`` as isecap:case:sg13g2_core_margins. VM follows VDD, and the integrator's PSRR is still to measure what that costs (isecap:case:vm_supply).

Checks of the bench
-------------------

``tests/test_inverter_bench.py`` holds the bench's figures to these comparisons on the schematic at tt:

- The gain at VCOM - 0.3 V against a DC sweep of the input in 0.5 uV steps: 12717 V/V from the bench and 12685 V/V from the slope of the sweep, 0.25 % apart.
- The effective Gm at its lowest level against the summed gm of the six input NMOS fingers from the operating point: 337.8 uS against 332.3 uS, 1.7 % apart. The PMOS input sits on the saturated header and adds little.

``tests/test_sg13g2_amplifier_cells.py`` runs the bench on the SG13G2 schematic cells at tt and holds its lowest gain to within 1 dB of the figure of ``studies/core_sg13g2`` at the same sizes and bias, and its VM to within 2 mV. The study's own AC gain was compared with a DC sweep of G (its note). ``tests/test_inverter_bench.py`` also holds the trip point just inside and just outside the window on either side, and the sum of the G-to-N capacitors with the nets in either order.

Not done
--------

- The footer-limited variant is not sized, simulated or signed off.
- The SG13G2 core was not run with mismatch samples, at other temperatures than the corners' own, or in the loops of ``studies/core_loop``.
- The loop checks ran on the schematic with ideal switches, not on the extracted cells.
- The crossings outside CI other than the temperatures above (sf, fs, the lowest supply at ff, -40 C) were not run.
