# Capacitor array in the integrator loop

We place a cap_array netlist in the offset-cancelling integrator with ideal switches and an ideal amplifier, so that the per-cycle step shows only what the plates and wires of the array do to C1/C2. The result is set beside two figures of the ratio bench: `loop_error_pct`, C1 against C2 as the summing node X sees them, and `step_error_pct`, the step error that the bench predicts from its AC measurements.

The array is instanced once, with its ports on the integrator nodes:

| cap_array port | Node | Plate |
| --- | --- | --- |
| C1_TOP | B | C1, right |
| C1_BOT | A | C1, left |
| C2_TOP | X | C2, summing node side |
| C2_BOT | Y | C2, VOUT side |
| C3_TOP | G | C3, inverter input |
| C3_BOT | X | C3, summing node side |
| VSS | ground | dummies and shields |

The eight switches follow the switch table of the plan (S1 VIN to A on P1D, S2 A to VCOM on P2D, S3 B to VCOM on P1, S4 B to X on P2, S5 X to VCOM on P1, S6 G to N on P1, S7 N to Y on P2D, S8 Y to X on P1R). Each is an ngspice `sw` element of 500 Ω on and 1 TΩ off. The amplifier is a transconductance of 100 µS from G to N around a trip point VM that an ideal source holds at VCOM, with A0/gm = 1 GΩ (A0 = 10⁵) and 100 fF on N. The array's own capacitances are the only others in the circuit.

CLK runs at 1 MHz. P1 and P2 are 495 ns wide with 5 ns gaps, P1D and P2D lag them by 3 ns on both edges, every edge takes 100 ps and P1R is P1 while RST is high. VOUT (Y) carries 1 pF that is joined to Y on P2D and reset to VCOM on P1D, the phases in which a next stage on the inverted CLK samples and clears its C1 (its own P1D and P2D), as in `studies/next_stage_load`.

The sequence is RST for 2 cycles, then 4 cycles at VIN = VCOM, 15 at VCOM − 20 mV and 30 at VCOM + 20 mV, so VOUT goes down to VCOM − 300 mV and up to VCOM + 300 mV. VOUT is sampled 2 ns before each P2D falls, and the mean step of the VCOM cycles is subtracted from every step. Two figures are taken:

- `gain_error_pct` is the worst deviation of a step from 20 mV over the 45 signal cycles, as a magnitude. C1/C2 = 1 is the ratio of the specification and is never read from the array.
- `mean_error_pct` is the mean deviation over the 30 cycles at VCOM + 20 mV, signed.

The transient uses Gear integration, reltol = 10⁻⁶, vntol = 0.1 µV and a maximum time step of 1 ns, in one ngspice thread.

## Models and corners

Only the MiM model matters here, so each deck includes what `sky130_fd_pr__cap_mim_m3_1` needs and no more. The MiM subcircuit takes `sw_cap_mim_ca` and `sw_cap_mim_dw` from `parameters_cap_*` and `sw_mm_cmim` from `models_global`, and `models_global` only evaluates with the FET and resistor parameter files present. The header is therefore the `.param` line that turns off the library's Monte Carlo terms, then `parameters_fet_*`, `parameters_res_*`, `parameters_cap_*`, `models_global` and `models_capacitors` from `$PDK_ROOT/sky130A/libs.tech/combined/continuous`. No transistor, diode or resistor model is loaded. The files follow the sign-off corners:

| Corner | Parameter files | Temperature | VDD | VCOM | C2 of the MiM model (8 units) |
| --- | --- | ---: | ---: | ---: | ---: |
| tt | fet_tt, res_nom, cap_nom | 27 °C | 1.80 V | 0.900 V | 999.8 fF |
| ss | fet_ss, res_high, cap_high | 0 °C | 1.62 V | 0.810 V | 1141.8 fF |
| ff | fet_ff, res_low, cap_low | 85 °C | 1.95 V | 0.975 V | 868.6 fF |

C2 is 8 × `sw_cap_mim_ca` × (7.755 µm + `sw_cap_mim_dw`)² with the values of the parameter files. At tt it matches the plate figure of the ratio bench.

`benches/ratio.sp` runs with the same header, composed the way signoff composes a bench (title line, header, cells, the rest of the deck).

## Running

```
python3 studies/array_in_the_loop/run.py [NETLIST ...] [--coupled NETLIST] > studies/array_in_the_loop/results.txt
```

The runner needs Python 3, ngspice on the PATH and `PDK_ROOT`. It checks that each netlist holds `cap_array` with the ports in the order above, runs the integrator and the ratio bench at tt, ss and ff, and prints its command line, date, checkout and ngspice version above the table. `--coupled` adds a case in which 50 fF is placed from C1_BOT to C2_BOT (A to Y) inside the given subcircuit. Without any netlist, run.py runs `signoff extract signoff/primitives_sky130.toml cap_array` from the repository root and takes `build/extracted/cap_array.spice`, then `build/sky130/cap_array.spice`, and the latter with the 50 fF coupling. A failed extraction, a missing netlist, an ngspice error or a missing figure stops the runner with a message and a non-zero exit.

`results.txt` was written on 2026-12-24 by the command that it prints, on the build of commit a9b6c7d (checked out at 6e519c6, whose later changes touch only documents and this study), with ngspice-45. It took about 10 s. The netlists were:

| Netlist | Contents |
| --- | --- |
| 1 | `build/first_array/cap_array.spice`, the array as first drawn (commit f7fe82e, bottom-plate tracks of every group under every unit), built in a worktree of that commit and extracted there with `signoff extract signoff/primitives_sky130.toml cap_array`, then copied into the build folder |
| 2 | `build/extracted/cap_array.spice`, the same extraction of the rerouted array of commit a9b6c7d |
| 3 | `build/sky130/cap_array.spice`, the schematic, MiM units only |
| 4 | the schematic with 50 fF from C1_BOT to C2_BOT |

A one-off run of an earlier copy of the deck with reltol, vntol and the maximum step halved, on the first array, an earlier extraction of the rerouted array, the schematic and the coupled case, gave the same figures to the fourth decimal as at the normal tolerances. It is not part of the runner.

## Results

From `results.txt`. The offset (mean step at VIN = VCOM) printed as 0.000 µV in every case, because ideal switches inject no charge.

| Netlist | Corner | gain_error_pct | mean_error_pct | loop_error_pct | step_error_pct |
| --- | --- | ---: | ---: | ---: | ---: |
| 1, first array | tt | 1.7169 | 1.6854 | −2.5629 | 1.6912 |
| 1, first array | ss | 1.5578 | 1.5273 | −2.2742 | 1.5328 |
| 1, first array | ff | 1.8956 | 1.8624 | −2.9037 | 1.8688 |
| 2, rerouted | tt | 0.1999 | 0.1703 | 0.0632 | 0.1732 |
| 2, rerouted | ss | 0.1804 | 0.1506 | 0.0557 | 0.1538 |
| 2, rerouted | ff | 0.2236 | 0.1933 | 0.0722 | 0.1961 |
| 3, schematic | tt | 0.0200 | −0.0015 | 0.0000 | 0.0000 |
| 3, schematic | ss | 0.0197 | −0.0015 | 0.0000 | 0.0000 |
| 3, schematic | ff | 0.0205 | −0.0015 | 0.0000 | 0.0000 |
| 4, schematic + A to Y | tt | 4.7812 | 4.7611 | 0.0000 | 4.7627 |
| 4, schematic + A to Y | ss | 4.2134 | 4.1938 | 0.0000 | 4.1955 |
| 4, schematic + A to Y | ff | 5.4623 | 5.4416 | 0.0000 | 5.4432 |

The schematic sets the floor of the testbench. Its C1 and C2 are equal, and what remains is the leak of the finite gain, which grows with |VOUT − VM|. It reaches 0.020 % at the span ends and averages to −0.0015 % over the up-ramp, which crosses VCOM.

## A-to-Y coupling

In P1, Y floats on C2 while S5 holds X at VCOM, and A moves from VCOM to VIN. A capacitance C_AY from A to Y takes part of that move, so Y moves by C_AY / C_Y × (VIN − VCOM), where C_Y is every capacitance on Y. In P2 the charge balance at X adds C1/C2 × (VIN − VCOM) on top, and nothing takes the first move back, because Y is then driven by the amplifier when A returns to VCOM. The step error is therefore +C_AY / C_Y, with the same sign for both input polarities. This was worked out before the run. For netlist 4, C_Y = C2 + 50 fF:

| Corner | C2 | Expected, 50 fF / (C2 + 50 fF) | Measured, mean_error_pct less the schematic's −0.0015 |
| --- | ---: | ---: | ---: |
| tt | 999.8 fF | 4.763 % | 4.763 % |
| ss | 1141.8 fF | 4.195 % | 4.195 % |
| ff | 868.6 fF | 5.443 % | 5.443 % |

`loop_error_pct` stays at zero with this coupling, because the loop copies of the ratio bench count only the capacitance into X, and Y sits at AC ground in the copy where A is driven.

The ratio bench's `step_error_pct` adds the A-to-Y term and the G couplings, which reach X through C3 with the gain k = C_X / C_XG (C_X is everything on the joined X node, C_XG the capacitance from X to G):

    step_error_pct = 100 (C_AY / C_Y + (C_AX + k C_GA) / (C_YX + k C_GY) − 1)

It agrees with `mean_error_pct` less the floor within 0.005 % on every netlist and corner above. At tt the terms of the two extracted arrays are:

| Netlist | loop_error_pct | C_AY | C_Y | C_AY / C_Y | G couplings | step_error_pct | mean_error_pct + 0.0015 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1, first array | −2.563 % | 51.24 fF | 1211.1 fF | +4.231 % | +0.019 % | 1.691 % | 1.687 % |
| 2, rerouted | +0.063 % | 1.26 fF | 1173.2 fF | +0.107 % | +0.003 % | 0.173 % | 0.172 % |

## Verdict

- `loop_error_pct` is the step error of the integrator only when A and Y do not couple. The integrator adds C_AY / C_Y, which the loop figure does not see.
- For the array as first drawn, the loop figure of −2.6 % has the wrong sign for the block. Its 51 fF from A to Y more than cancels it, and the integrator steps 1.7 % high at tt (1.9 % at ff).
- The rerouted array steps 0.17 % high at tt and 0.19 % at ff on average, 0.22 % at worst with the 0.02 % leak of the ideal amplifier. Most of it comes from the 1.26 fF left between A and Y, where each femtofarad adds about 0.085 % at tt and 0.096 % at ff.
- The ratio bench prints `a_y_ff` and `step_error_pct` for this reason. No locked row holds them, which is listed on `signoff/pending`.

Real switches and their charge injection, the real core, mismatch samples and SG13G2 are not covered here.
