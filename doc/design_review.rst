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
     - The core must keep A0 at 2000 (66 dB) or more at both ends of the span at every corner. All four core devices start at L = 1 um, and a gain-boosted cascode is the next option. The budget carries the leak term (1 + Cx/C1) |VOUT - VM| / (A0 dVIN).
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
     - A next stage samples VOUT in its own P2, on the inverted CLK. Every integrator bench loads VOUT with 1 pF reset to VCOM in P1 and joined in P2, and the core is sized for the dip. The plain 1 pF is not a valid load.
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
