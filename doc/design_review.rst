Design review of the integrator plan
====================================

The table holds each finding of the review of the plan, with the case that fails, how serious it is, what was changed, and the run or test that shows it. A test that is not built yet is named as it is planned, and its row stays on ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Finite gain leaves charge on C1 and on the parasitics at X, and that charge is thrown away when X goes back to VCOM in P1. The lost fraction grows with the distance of VOUT from VM. At ff 85 C with a core gain of 530, a 20 mV step near VCOM + 0.3 V comes out about 4 % short against the 2 % limit, and the ramp bows by about twice the INL limit.
     - high
     - The core must keep A0 at 2000 (66 dB) or more at both ends of the span at every corner. All four core devices start at L = 1 um, and a gain-boosted cascode is the next option. The budget carries the leak term (1 + Cx/C1) \|VOUT - VM\| / (A0 dVIN).
     - ``inverter`` bench, row inverter_gain (planned); ``transfer`` bench gain_error and inl at ff (planned)
   * - 2
     - Charge released onto the floating nodes B and Y was not budgeted, and charge left on G was referred to C3 alone, while C2 receives it multiplied by (1 + C1/C3). S7 opens at the output level, so its channel charge moves with the signal and bends the ramp by up to 1.5 % of span.
     - high
     - Half-size dummies on B, X, G and Y. S4 opens first, S2 and S7 open later on P2D. S7 is kept small. Systematic offset must stay under 0.1 mV, which is 0.07 fC on G.
     - ``transmission_gate`` dummies (built, tested in ``tests/test_transmission_gate.py``); ``transfer`` and ``offset`` benches (planned); one characterisation run with ideal S3 and S7 (planned)
   * - 3
     - The settling figure compared two transients in which every P2 was stretched, so the residues of earlier cycles added up. At ss 0 C a 2 uV residue showed as 0.45 mV at the VCOM crossing, 2.3 % against 0.1 %. reltol = 1e-5 also let Newton errors of 13 uV through.
     - high
     - Only the judged cycle's P2 is stretched, within the same transient, at both span ends and the crossing, and each is divided by its own transition. reltol = 1e-6, vntol = 0.1 uV, a maximum step inside P2, and a rerun at halved tolerances that may move no figure by more than a tenth of its limit.
     - ``transfer`` bench settling (planned); one run at halved tolerances (planned)
   * - 4
     - Taken from the inverter output N, VOUT swings from VM to the integrated value in every P2. At ss that transition needs more than 9 time constants within 490 ns, and the gm that would do it pushes the supply current past 100 uA at ff.
     - high
     - VOUT is taken from Y, the plate of C2 that holds through P1. S7 joins N to Y in P2, so the output only moves by the step and a small dip from charge sharing.
     - ``transfer`` bench settling at ss and supply current at ff (planned)
   * - 5
     - The rms of the per-cycle output step counted the virtual-ground noise two to three times, because it enters the kept charge and the next output sample both. The total then reached 157 to 184 uV at ff against 150 uV. Over 64 steps the estimate scatters by 9 %, and a static case of 64 samples misses its 10 % row on about one seed in four.
     - high
     - noise_uv is the noise of the integrated charge, sqrt(var(s) + 2 cov(s_k, s_k-1)), after a noiseless twin run is subtracted, over at least 256 cycles. Each noise term is budgeted with the gain through which it reaches the output. C3 is 3 pF. The static case runs at least 1000 samples with a bandwidth of 100 times the pole.
     - ``noise`` bench, rows noise and noise_method (planned); per-term noise runs in ``make characterise`` (planned)
   * - 6
     - The gain error was taken against C1/C2 as drawn, so the fault that removes two C2 units moved its own reference and still passed. Offset also entered the figure, where 0.25 mV is 1.25 % of a 20 mV step.
     - high
     - The reference is the specification's C1/C2 = 1, a constant of the bench. The mean step at VIN = VCOM after reset is subtracted first. The C2 fault must fail already at tt.
     - fault c2_two_units_short and the ``transfer`` bench (planned). The ``ratio`` bench already takes its unit counts as constants of the bench and never from the drawn array.
   * - 7
     - The CI plan could not finish on two cores. Each integrator needed about 74 core-minutes, 148 for both kits, where about 40 were left.
     - high
     - The budget is kept in core-minutes, 90 in all. A bench may take at most 1 core-minute per corner and an offset sample 5 core-seconds, measured on the first extracted netlist. Benches are shortened first, and no corner, row or fault is dropped.
     - stage times printed by ``.ci/run``; the budget table in ``README.md``
   * - 8
     - The bootstrapped gate reaches VIN + VDD, 3.3 V at ff, and no check looked at device voltages, which signoff does not judge.
     - medium
     - Binding row bootstrap.stress_v, at most 1.95 V on SKY130 and 1.32 V on SG13G2 across any two terminals of any device. The pull-down path keeps its cascode.
     - ``bootstrap`` bench, row bootstrap_stress (planned)

The fast corner on SKY130 runs at 1.95 V, the rating of the 1.8 V devices, rather than at 10 % above nominal.

Second review
-------------

A second reading of the plan and the specification gave five more cases. Each was checked by the shortest run that could show it, where a run was possible on what is built. The cases for parts not built yet are rules in ``doc/integrator_rules.rst`` and rows on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A next stage on the same CLK joins its empty C1 to Y in P1, while C2 floats against X at VCOM. The held charge is shared, so VOUT falls halfway to VCOM in every cycle. A bench load of 1 pF that stays charged hides this. On the inverted CLK the charge survives, but Y dips by about 0.2 V at the start of P2, and with the budgeted gm the rest of that dip at the sampling time is more than 0.1 % of a 20 mV step.
     - high
     - A next stage samples VOUT during P2 of this stage, which is its own P1 on the inverted CLK. Every integrator bench loads VOUT with 1 pF reset to VCOM in P1 and joined in P2, and the core is sized for the dip. The plain 1 pF is not a valid load.
     - ``studies/next_stage_load`` (ideal elements, run by ``python3 studies/next_stage_load/run.py``): 299.7, 149.8, 74.9 mV over the first three cycles on the same CLK; on the inverted CLK a 202 mV dip and 58 uV (0.29 % of 20 mV) left after 8.1 time constants of 60 ns. ``transfer`` bench with the switched load (planned)
   * - 2
     - All three sign-off corners skew NMOS and PMOS alike, so only the crossings reach sf and fs, where VM moves and one side of the core loses headroom. They run only the shortest bench, which keeps VOUT near VCOM and never sees the gain at the span ends.
     - high
     - Every crossing runs the ``transfer`` bench with its settling cycles and is held to the binding limits.
     - crossings on both kits (planned, rows on ``signoff/pending``)
   * - 3
     - The boosted gate of S1 reaches VIN + VDD, about 3.2 V at ff with VIN = 1.275 V. With the NMOS bodies at VSS, gate to body of S1 and drain to body of the pull-down cascode exceed 1.95 V. A bench that leaves out the body passes while the limit is broken (2.2 V against 1.32 V on SG13G2).
     - high
     - The ``bootstrap`` bench measures every terminal pair, the body included. The NMOS devices that touch the boosted gate sit in isolated p-wells from the start, with bodies tied to keep every pair inside the limit.
     - ``bootstrap`` bench, row bootstrap_stress (planned)
   * - 4
     - Nothing ties P1 to a level of CLK. A generator that makes P1 while CLK is low, with a user who raises RST only while CLK is high, never resets C2, and VIN is then sampled on the edge where a source clocked on that edge changes it. Benches written to the circuit pass all the same.
     - medium
     - P1 is CLK high, VIN is sampled at the falling edge, and VOUT is new at the end of the low phase. The phase generator, the benches and the Verilog-A model follow that table.
     - ``phases`` bench and the ``transfer`` bench (planned)
   * - 5
     - On SG13G2 at ss, VDD is 1.08 V and the span of +-0.2 V runs from 0.34 to 0.74 V, which leaves 0.34 V at each rail for two stacked devices. The swing budget was checked on SKY130 only. The inputs of an inverter core sit at VM, about VDD/2, so on SG13G2 they run in strong inversion at tt and ff, and the stack falls out of saturation at the span ends just where gain error and INL are judged.
     - high
     - The shared core and bias are not fixed until a core keeps A0 >= 2000 with 0.34 V at each rail on SG13G2. The probe found none among the ten cascoded stacks it tried, at L = 0.5 to 2 um. Headroom is not the only cause, because the gain misses at VCOM as well, and ff is worse than ss. Another core topology is needed on SG13G2, and gain boosting alone adds no headroom.
     - ``studies/core_headroom`` (ideal cascode bias sources, run by ``python3 studies/core_headroom/run.py``): with one bias per corner, the best SG13G2 stack at ss keeps 630 and 666 V/V at the span ends, and the weaker span end of every size falls to 7 to 32 V/V at ff. No size reaches 2000 at any level or corner, even with a separate bias at each level. ``inverter`` bench on SG13G2, row inverter_gain (planned)

Review of the first cells and the core probes
---------------------------------------------

The plan was read again against the first two cells, a random draw of layout faults and probes of candidate cores, and five findings followed. The figures in the failing cases are those of the plan's review. Of them, only finding 9 was rerun here: the ``ratio`` bench on the first array gave a loop error of -2.56, -2.27 and -2.90 % at tt, ss and ff, as the review had found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The first cap_array ran a met2 track of every bottom-plate net under every unit. Its extraction held 43 fF from A to X, 72 fF from Y to X and 51 fF from A to Y, so C1 against C2 as the summing node sees them was 2.3 to 2.9 % low. The ``ratio`` bench held every other net at AC ground, so it read each group on its own and reported 0.03 %.
     - high
     - No A or Y wire may run beside or under X or G without VSS between them. The bottom-plate tracks now run on met1 under a met2 VSS roof with VSS tracks between them, and each top plate covers its own bottom plate (``doc/cap_array.rst``). Locked rows cap_loop_ratio (within +-0.5 %) and cap_g_coupling (at most 3 fF) on both kits.
     - ``ratio`` bench, rows cap_loop_ratio, cap_g_coupling and cap_loop_ratio_mismatch on SKY130 (built, 0.072 % and 0.24 fF at worst); the bench figures against a hand calculation in ``tests/test_ratio_bench.py``; the same rows on SG13G2 (planned)
   * - 10
     - The switch bench read the transmission gate at three levels only and found 6.6 kohm at ss, while the gate peaks between them, at about 45 kohm near VCOM + 110 mV. At ss, 1.62 V and 0 C the NMOS threshold with its body at VSS is 0.885 V and the PMOS threshold 1.02 V, so over a band above mid-rail neither device conducts.
     - high
     - The switch bench sweeps the span in steps of at most 10 mV. The transmission gate takes a body connection. With ``body="wells"`` the NMOS sits in an isolated p-well and both bodies are pins, which the integrator ties to VCOM - span and VCOM + span, so no junction of a held node is forward-biased (``doc/transmission_gate.rst``, ``studies/switch_body``).
     - ``switch`` bench with the fine sweep, rows switch_ron and switch_hold_leak (built); the stand-in gate with a peak between grid points in ``tests/test_switch_bench.py``; the generator of the two body levels (planned, listed on ``signoff/pending``); integrator settling at ss (planned)
   * - 11
     - The current of a plain cascoded inverter spreads by a factor of 55 over the corners. Its gain at the span ends at ff 85 C was 1534 and 1620 V/V on SKY130 and 7 to 32 V/V on SG13G2.
     - high
     - The core limits its own current with a header and a footer biased from the mirror, in triode at ss. A SKY130 probe kept at least 23000 V/V at the span ends with 2.1 to 6.0 uA. The core must reach an effective Gm of 80 uS at every corner, with a limit of at least 10 uA for the dip of the switched load.
     - ``inverter`` bench on SKY130, row inverter_gain: at least 82.09 dB (12700 V/V) over VCOM +-0.3 V in 10 mV steps with 4.8 to 20.1 uA, header limiting near 20 uA (built); SG13G2 (planned); ``transfer`` bench settling and supply current (planned)
   * - 12
     - The array still passed lvs with all 30 dummies deleted, because shorted devices are dropped, and a swap of one C2 and one C3 unit moved two centroids by 3.4 and 1.1 um and passed every check.
     - high
     - A geometry check reads the GDS for the dummy count, the centroids and the guard rings, and the fault dummy_ring_removed runs it as a command.
     - geometry check, with the three survivors of the random fault draw as its cases, and fault dummy_ring_removed (planned)
   * - 13
     - On SG13G2 no stack of transistors alone kept 1000 V/V at the span ends at tt and ff; the best current-limited stack gave 515 to 571 V/V. The low-voltage NMOS has a gm/gds of only 20 to 28 at L = 1 um.
     - high
     - A study of at least three SG13G2 core topologies comes before any SG13G2 integrator work. Gain boosting with ideal auxiliary amplifiers of gain 30 reached 1021 to 1661 V/V at ff, so low-voltage auxiliary amplifiers are tried first.
     - SG13G2 core study and the ``inverter`` bench on SG13G2 (planned)

Review of the revised core and wiring
-------------------------------------

A further reading of the revised plan, with short SKY130 transients of the P2 loop on ideal switches, gave five more findings. Findings 14, 15, 17 and 18 are now measured on SKY130 by the ``inverter`` bench and ``studies/core_loop`` (``doc/cascode_inverter.rst``). Finding 16 waits for the integrator layout.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With its footer biased from a mirror diode at a 10 uA limit, the core gave 67 uS at ss, and with the 20 kohm allowed for S2 and S4 the judged step settled only to 0.47 % against 0.1 %. The budget had given the whole of P2 to the amplifier and left out the switch resistance in series with C1.
     - high
     - The effective Gm of at least 80 uS is measured with the mirror-biased limiting device in place and the switch resistance in the loop, and the limit is 20 uA. With every core width doubled and a 20 uA limit the step settled to 0.010 %.
     - ``inverter`` bench Gm with the mirror-biased header, at least 163 uS at ss (built on SKY130); ``studies/core_loop`` P2 with 20 kohm, 0.011 % at 470 ns at ss (schematic, ideal switches); ``transfer`` bench settling at ss (planned)
   * - 15
     - When the header and the footer both limit, the one input device that still works is starved. At ff a header biased from a PMOS diode at 10 uA cut Gm from 125 to 5.8 uS, and the ramp stopped at 0.88 and 1.05 V.
     - high
     - Exactly one device limits the current, and the other is driven fully on.
     - ``inverter`` bench on SKY130: the header limits, the footer sits fully on with VBF at VDD, and Gm is 166 to 336 uS (built); SG13G2 (planned)
   * - 16
     - Charge drawn through a capacitance from G to Y or to N comes through C3 and moves X. 10 fF from G to Y turned a 20.02 mV step into 19.68 mV, and 1 fF from G to N added 3.5 % at VOUT = 1.18 V. The wiring rule shielded X only.
     - high
     - G is shielded like X. Locked row cap_g_coupling holds G to A and G to Y at 3 fF at most in the array, and the block keeps at most 0.3 fF from G to N.
     - ``ratio`` bench, row cap_g_coupling (built, 0.24 fF); the G-to-N limit of the integrator layout and the ``transfer`` bench (planned)
   * - 17
     - The gain target assumed that VM sits at VCOM. At ss VM is 0.59 V, so the top of the span lies 0.52 V away and the leak is 1.7 times larger, about 1.8 % at A0 = 2000.
     - medium
     - The gain target follows the largest measured \|VOUT - VM\|, about 3500 V/V on SKY130 and 2800 V/V on SG13G2. The locked stretch row of 66 dB stays as it is.
     - ``inverter`` bench, which prints VM (0.60 to 0.65 V on SKY130), and the own row inverter_gain_target of 73.1 dB, 4500 V/V for the 0.67 V at the top of the ff span (built on SKY130); SG13G2 (planned)
   * - 18
     - With the footer limiting, VM = VDD - VSG of the input PMOS follows VDD (dVM/dVDD of 0.71 at tt and 0.99 at ff), and C3 passes the ripple into every step. 10 mV at 10 kHz on VDD gave 28.9 dB at ff against the 50 dB stretch row.
     - medium
     - The limiting device is chosen per kit with the PSRR in view. A limiting header gave dVM/dVDD = 0.003 but put VM at 0.58 V. The ``inverter`` bench reports dVM/dVDD.
     - ``inverter`` bench dVM/dVDD on SKY130 with the header limiting: 0.035 at tt, 0.39 at ss where the header is in triode, 0.007 at ff (built); ``psrr`` bench, stretch row psrr (planned)

Finding of the array repair
---------------------------

The loop figure of finding 9 does not hold the whole error that the array gives the integrator, which came out of ``studies/array_in_the_loop`` during the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Y floats in P1 while A moves from VCOM to VIN, so a capacitance from A to Y moves Y by C_AY / C_Y, and that charge stays in C2. The loop row counts only the capacitance into X and cannot see it. The first array read -2.56 % on the loop row but stepped 1.69 % high in an ideal-switch integrator at tt, because its 51 fF from A to Y added 4.2 %.
     - medium
     - The ``ratio`` bench prints a_y_ff and step_error_pct, the step error that the array gives the integrator with ideal switches and amplifier. The rerouted array keeps 1.26 fF from A to Y and a step error of 0.17 % at tt and 0.20 % at ff. No locked row holds these figures, so the case stays on ``signoff/pending``.
     - ``ratio`` bench figures against a hand calculation and, once, against the transient of ``studies/array_in_the_loop`` (built); ``transfer`` bench gain_error on the block (planned)
