# isecap

isecap is a library of switched-capacitor primitives for the SKY130 and IHP SG13G2 open PDKs, and of the blocks built from them. The first block is an offset-cancelling SC integrator with a cascoded inverter as its amplifier. A two-input adder and an MSB-first cyclic DAC for offset-binary codes follow.

Every primitive is a Python generator that writes an Hdl21 schematic and a klayout.db layout from one parameter set. Both views are built from source under `build/` and are never committed.

## Commands

    make         # both virtual environments, then every netlist and layout under build/
    make test    # pytest, the geometry check of every built cell, the SG13G2 rule scripts, the kit's KLayout LVS of the SG13G2 cells, then signoff run on each configuration under signoff/

`.ci/run` installs what the run needs and calls `make test`.

`make geometry` alone runs `python -m isecap.geometry` on every cell that `make` has built. It reads each GDS with klayout.db and checks the MiM dummy ring, the centroid of every capacitor group and the closure of every guard ring, which lvs and extraction do not see (`doc/geometry_check.rst`).

`make rules` runs `rules/lu_b.py` (LU.b, N+ active within 20 um of a substrate tie) and `rules/wide_space.py` (the wide-line spacing rules) on every built SG13G2 cell. Both measure a rule that the kit's deck also checks, print the largest distance or the smallest space with its place and the deck's rule name, and fail on a violation or an input they cannot read (`doc/rules_sg13g2.rst`).

`make kit-lvs` runs the kit's own KLayout LVS deck on every SG13G2 cell with devices beside signoff's Magic and netgen. The deck reads devices only as element lines and exits 0 on a mismatch, so `python -m isecap.kit_lvs` rewrites the Hdl21 netlist for it, adds the isolbox that the layout drew (`doc/transmission_gate.rst`), and reads the deck's verdict from its text. A mismatch, a deck that does not run or a netlist line it cannot rewrite fails. Its runs stay under `build/sg13g2/kit_lvs/`.

pytest runs twice, once in each kit's environment with `--kit`, and a test marked for the other kit is left out. Kit-neutral tests run with SKY130.

The package also installs the command `isecap`. `isecap ktc` sizes a sampling capacitor for kT/C noise (`--bits`, `--span`, `--temp`, optionally `--osr`) or prints sqrt(kT/C) of given capacitors (`--cap 1p 3p --temp 358`). The derivation is in `doc/ktc_sizing.rst`.

## Tools

The run needs these on the PATH. They come with the machine and are not installed by the project.

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction, benches over corners, planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`. |
| ngspice | the benches, and the bench tests under pytest |
| Magic, netgen, KLayout | called by signoff |
| python3.11 | the virtual environments |

`PDK_ROOT` must hold `sky130A` and `ihp-sg13g2`, and `PYTHON_EXE` must name a Python with the klayout module for the kit's LVS deck.

`make` creates `.venv/sky130` with sky130-hdl21 and `.venv/sg13g2` with ihp-hdl21, each with the project, klayout and pytest. Both Hdl21 packages are served at 7.0.0, so no substitute is used.

## Cells

| cell | SKY130 | geometry check on SKY130 | SG13G2 (`signoff/primitives_sg13g2.toml`) |
|---|---|---|---|
| guard_ring | built; drc and pex pass in `signoff/primitives_sky130.toml`. lvs is on `signoff/pending`, because signoff refuses a schematic with no device, and `tests/test_guard_ring.py` checks the extracted nets in its place. Every device of transmission_gate, cascode_inverter and bias_mirror sits inside a ring from this generator | passes: both rings closed and contacted on every side | built from the same cell generator with the kit's layers; drc and pex pass, and lvs is pending for the same reason as on SKY130. The kit's KLayout LVS extracts nothing from a cell without devices, so `make kit-lvs` leaves it out and says so, and `tests/test_sg13g2_guard_ring.py` checks the extracted nets. The rings of transmission_gate are placed from this generator. The geometry check passes with both rings closed and contacted |
| cap_array | built; drc, lvs, pex, cap_ratio, cap_loop_ratio, cap_g_coupling and the mismatch row cap_loop_ratio_mismatch pass in `signoff/primitives_sky130.toml` | passes: 30 of 30 dummies on the ring, C1, C2 and C3 exactly on the centre. The fault dummy_ring_removed is caught | built from the same generator; drc, lvs, pex, the kit's KLayout LVS, cap_ratio, cap_loop_ratio, cap_g_coupling and cap_step_error pass, the faults mim_spacing_cut and dummy_ring_removed are caught, and the geometry check passes with 30 of 30 dummies |
| transmission_gate | built; drc, lvs and pex pass in `signoff/primitives_sky130.toml`. The switch bench sweeps VCOM +-0.3 V in 10 mV steps with the wells at the edges of the span, and the stretch row switch_ron and the row switch_hold_leak pass | passes: three rings closed, every gate inside its ring, 4 MOS dummies on B listed | built from the same floorplan with the kit's PCells and an isolbox; drc, lvs, pex and the kit's KLayout LVS pass, and switch_ron passes over VCOM +-0.2 V. Its leakage out of a held B, 70 pA at ff, is listed on `signoff/pending` as isecap:case:sg13g2_hold_leak. The geometry check passes with four closed rings |
| cascode_inverter | built; drc, lvs and pex pass in `signoff/primitives_sky130.toml`. The inverter bench runs it on its bias_mirror over VCOM +-0.3 V in 10 mV steps, and the stretch row inverter_gain and the rows inverter_gain_target, inverter_gm, inverter_current and inverter_saturation pass | passes: both rings closed, 74 gates inside their rings | built as the `boosted` core, a cascoded inverter whose cascode gates are driven by level-shifted amplifiers, chosen by `studies/core_sg13g2`; drc, lvs, pex and the kit's KLayout LVS pass. The inverter bench runs it on its bias_mirror over VCOM +-0.2 V in 10 mV steps, and the stretch row inverter_gain and the rows inverter_gain_target, inverter_gm, inverter_current, inverter_trip and inverter_c_gn pass. Its margins at ff are listed on `signoff/pending` as isecap:case:sg13g2_core_margins. The geometry check passes with both rings closed and 22 gates inside them |
| bias_mirror | built; drc, lvs and pex pass in `signoff/primitives_sky130.toml`, and the row bias_mirror_current passes | passes: both rings closed, 19 gates inside their rings | built with a PMOS diode on VBP and an NMOS diode on VBN; drc, lvs, pex and the kit's KLayout LVS pass, and the row bias_mirror_current passes. The geometry check passes with both rings closed and 5 gates inside them |

Both configurations end in `SIGNOFF OPEN`, because the phase_gap and bootstrap_stress rows have no cell yet, and on both kits the lvs item of guard_ring is pending. The wiring of cap_array and its measured couplings are described in `doc/cap_array.rst`, the body connection of transmission_gate in `doc/transmission_gate.rst`, the amplifier core with its mirror in `doc/cascode_inverter.rst`, the guard rings in `doc/guard_ring.rst`, and the geometry check with its figures for each cell in `doc/geometry_check.rst`.

Everything else of the plan is listed in `signoff/pending`, which is the one list of what is not met. `.ci/run` prints it at the end.

## Layout of the tree

| folder | contents |
|---|---|
| `isecap/kits` | device names, supply range, span, layers, rules and layer stack of each kit |
| `isecap/circuits` | Hdl21 generators of Hdl21's generic devices, which the kit's package compiles, and parameter checks |
| `isecap/layout` | klayout.db generators, one for each cell and kit-neutral |
| `isecap/layout/devices` | one device module for each kit: drawn shapes on SKY130, SG13_dev PCells on SG13G2 |
| `isecap/kit_lvs.py` | the run of the kit's KLayout LVS deck on SG13G2 cells |
| `isecap/geometry.py` | the geometry check of built layouts |
| `rules` | KLayout Python scripts that measure two SG13G2 layout rules |
| `benches` | ngspice decks that signoff runs |
| `signoff` | configurations, locked limits, pending list |
| `tests` | pytest; `cases/` for own inputs, `fixtures/` for files from elsewhere, `faults/` for planted bugs |
| `doc` | design review table and notes |
| `studies` | probes and studies outside CI, each with its runner |

## CI time

The budget is kept in core-minutes for a machine with two cores, 90 core-minutes in all.

| stage | budget (core-minutes) |
|---|---|
| virtual environments, installs, builds of both kits | 8 |
| pytest, own checks, Verilog-A | 6 |
| signoff primitives, both kits, with their faults | 16 |
| signoff integrator SKY130, benches and faults | 30 |
| signoff integrator SG13G2, benches and faults | 30 |

`.ci/run` prints the wall time of each stage. When a stage runs over, its benches are shortened first. A corner, a row or a fault is never dropped.
