cascode_inverter and bias_mirror
================================

The amplifier of the integrator is a cascoded CMOS inverter with a current limit. Six devices are stacked from VDD to VSS: a PMOS header on VBH, the input PMOS on G, a cascode PMOS on VBP, a cascode NMOS on VBN, the input NMOS on G and an NMOS footer on VBF. Both inputs sit on G, so the stack biases itself at its trip point VM when G is shorted to N. The bias_mirror turns the 5 uA of IBIAS into the four gate voltages. Exactly one of header and footer limits the current, and the mirror drives the other one fully on.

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

The ``inverter`` bench (``benches/inverter.py``) runs the extracted core on the extracted mirror with 5 uA from VDD into IBIAS and 1.6 pF on N. A servo holds N at each level of VCOM +-0.3 V in 10 mV steps, and at every level the bench takes the operating point, the gain at 10 Hz and the unity-gain frequency. The effective Gm is the unity-gain frequency times 2 pi x 1.6 pF. The saturation margin is Vds - Vdsat of every finger of the input and cascode devices. A second deck finds VM with G tied to N, dVM/dVDD from VDD +-10 mV, and the natural current of a core whose header and footer are both fully on.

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

Checks of the bench
-------------------

``tests/test_inverter_bench.py`` holds the bench's figures to these comparisons on the schematic at tt:

- The gain at VCOM - 0.3 V against a DC sweep of the input in 0.5 uV steps: 12717 V/V from the bench and 12685 V/V from the slope of the sweep, 0.25 % apart.
- The effective Gm at its lowest level against the summed gm of the six input NMOS fingers from the operating point: 337.8 uS against 332.3 uS, 1.7 % apart. The PMOS input sits on the saturated header and adds little.

Not done
--------

- The footer-limited variant is not sized, simulated or signed off.
- The loop checks ran on the schematic with ideal switches, not on the extracted cells.
- The crossings outside CI other than the temperatures above (sf, fs, the lowest supply at ff, -40 C) were not run.
