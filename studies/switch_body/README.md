# Body ties of the transmission gate

The transmission gate is an nfet_01v8 and a pfet_01v8 in parallel at L = 0.15 µm, with half-size dummies on B. In the old cell the NMOS body was on VSS and the PMOS body on VDD. At ss, 1.62 V and 0 °C with VCOM = VDD/2, the NMOS threshold (raised by body effect, with its source near VCOM) and the PMOS threshold add up to more than VDD, so just above VCOM neither device conducts well. The new cell draws the NMOS in an isolated p-well over deep n-well and the PMOS in its own n-well, and brings both bodies out as pins:

| Port | Function |
| --- | --- |
| A | driven side |
| B | held side, with the dummies and the diffusion shared by the two fingers |
| CK | high turns the gate on |
| CKB | complement of CK |
| NBODY | p-well of the NMOS |
| PBODY | n-well of the PMOS |
| VSS | substrate |

The new cell has two NMOS fingers of 4 µm and two PMOS fingers of 5.5 µm, with dummies of 2 µm and 2.75 µm. The old cell has one NMOS of 8.5 µm and one PMOS of 3.5 µm, with dummies of 4.25 µm and 1.75 µm. The design question is where NBODY and PBODY are connected. A body close to the signal lowers the threshold and the on-resistance, but a junction of a node that holds charge must never be forward-biased.

## Ties

Each tie is only a connection of NBODY and PBODY in the testbench:

| Tie | NBODY | PBODY |
| --- | --- | --- |
| rails | VSS | VDD |
| vcom | VCOM | VCOM |
| edges | VCOM − 0.3 V | VCOM + 0.3 V |
| source | A | A |

The "rails" tie on the new cell is the old connection. The "edges" tie is the one the switch bench uses.

## Method

The testbench follows the switch bench of the project. For the on-resistance, CK is at VDD, B is held at VCOM plus an offset and 1 µA is forced from A to B, so Ron = (V(A) − V(B)) / 1 µA. The offset is swept over ±300 mV in 10 mV steps (61 levels).

For the hold leakage, CK is at VSS, B is held at one level and A at another, and the current that the gate draws out of B is measured. B and A are both swept over ±300 mV in 10 mV steps, 3721 points per tie, so every pair of levels is covered and not only the mirrored level of the bench. gmin is 10⁻¹⁵ S, because the default of 1 pS across each junction would add pA. The leakage is positive when current flows out of B into the gate.

The forward bias of the junctions of B is computed from the tie for every point of the grid. The n+ junction sees V(NBODY) − V(B) and the p+ junction V(B) − V(PBODY). The worst case is the largest of these. Where several points share it, the one with the largest leakage is reported.

The models are the continuous SKY130 models under `$PDK_ROOT/sky130A/libs.tech/combined`, included as the sign-off tool includes them. The section of the process is taken from `sky130.lib.spice`, and the passive corner is swapped in for ss and ff. ngspice runs with `ngbehavior=hsa` and one thread, as in sign-off.

| Corner | FET | Res/cap | Temperature | VDD | VCOM |
| --- | --- | --- | ---: | ---: | ---: |
| tt | tt | nom | 27 °C | 1.80 V | 0.900 V |
| ss | ss | high | 0 °C | 1.62 V | 0.810 V |
| ff | ff | low | 85 °C | 1.95 V | 0.975 V |
| ss_hot | ss | high | 85 °C | 1.62 V | 0.810 V |
| ff_cold | ff | low | 0 °C | 1.95 V | 0.975 V |

The new cell is its extracted netlist in the build folder. The old cell is the cell of commit a3c9bc7 (bodies on the rails, ports A B CK CKB VDD VSS), built and extracted the same way in a worktree of that commit with `python -m isecap.build --kit sky130 --out build/sky130 transmission_gate` and `signoff extract signoff/primitives_sky130.toml transmission_gate`. Its netlist and GDS were copied to `build/old_transmission_gate/`, which is not committed.

## On-resistance

Largest Ron over VCOM ± 300 mV, with the offset from VCOM where it occurs:

| Gate, tie | tt | ss | ff | ss_hot | ff_cold |
| --- | ---: | ---: | ---: | ---: | ---: |
| old, rails (before) | 3.68 kΩ, +170 mV | 44.82 kΩ, +90 mV | 1.43 kΩ, +300 mV | 7.12 kΩ, +110 mV | 1.86 kΩ, +250 mV |
| new, rails | 1.83 kΩ, +100 mV | 30.67 kΩ, +60 mV | 0.53 kΩ, +220 mV | 3.93 kΩ, +50 mV | 0.74 kΩ, +180 mV |
| new, vcom | 0.66 kΩ, +180 mV | 2.76 kΩ, +100 mV | 0.37 kΩ, +300 mV | 1.05 kΩ, +120 mV | 0.43 kΩ, +260 mV |
| new, edges | 0.92 kΩ, +150 mV | 7.23 kΩ, +80 mV | 0.42 kΩ, +270 mV | 1.67 kΩ, +80 mV | 0.52 kΩ, +230 mV |
| new, source | 0.68 kΩ, +220 mV | 2.86 kΩ, +120 mV | 0.37 kΩ, +300 mV | 1.07 kΩ, +140 mV | 0.44 kΩ, +300 mV |

Ron at VCOM:

| Gate, tie | tt | ss | ff | ss_hot | ff_cold |
| --- | ---: | ---: | ---: | ---: | ---: |
| old, rails (before) | 0.86 kΩ | 6.63 kΩ | 0.36 kΩ | 2.55 kΩ | 0.27 kΩ |
| new, rails | 0.97 kΩ | 10.77 kΩ | 0.31 kΩ | 3.01 kΩ | 0.36 kΩ |
| new, vcom | 0.35 kΩ | 1.11 kΩ | 0.21 kΩ | 0.71 kΩ | 0.20 kΩ |
| new, edges | 0.49 kΩ | 2.48 kΩ | 0.24 kΩ | 1.19 kΩ | 0.24 kΩ |
| new, source | 0.35 kΩ | 1.11 kΩ | 0.21 kΩ | 0.70 kΩ | 0.20 kΩ |

The worst corner is ss at 0 °C for every gate and tie. On the rails the new cell still peaks at 30.67 kΩ there, so the wider devices alone do not close the gap above VCOM. Lifting the NMOS body to VCOM − 0.3 V reduces its body effect, and the edges tie brings the peak down to 7.23 kΩ at +80 mV. The vcom and source ties lower it further, to 2.76 kΩ and 2.86 kΩ.

## Forward bias and hold leakage at ff, 85 °C

Worst forward bias of a junction of B over the grid, with the leakage out of B at that point and the largest leakage anywhere on the grid. The hand figure is the current of the junctions of B alone, from the saturation densities of the model at this corner (see the hand check) and the areas and perimeters of the netlist.

| Gate, tie | Worst junction | Forward bias | B, A from VCOM | Leakage | Hand, junctions only | Largest leakage (at) |
| --- | --- | ---: | --- | ---: | ---: | --- |
| old, rails (before) | p+ to PBODY | −675 mV | +300, −300 mV | 9.395 pA | 9.394 pA | 9.395 pA (+300, −300 mV) |
| new, rails | n+ to NBODY | −675 mV | −300, +300 mV | −0.2251 pA | −0.2011 pA | −0.2251 pA (−300, +300 mV) |
| new, vcom | n+ to NBODY | +300 mV | −300, +300 mV | −1.515 × 10⁴ pA | −1.515 × 10⁴ pA | −1.515 × 10⁴ pA (−300, +300 mV) |
| new, edges | n+ to NBODY | 0 mV | −300, +300 mV | −8.444 pA | −8.421 pA | −8.444 pA (−300, +300 mV) |
| new, source | n+ to NBODY (B against A) | +600 mV | −300, +300 mV | −2.726 × 10⁷ pA | −2.792 × 10⁷ pA | −2.726 × 10⁷ pA (−300, +300 mV) |

With the vcom tie, the junctions of B are forward-biased by up to 300 mV whenever B is held at either end of the span (the p+ junction at the top, the n+ junction at the bottom), because the bodies sit in the middle of the range that B covers. With the source tie, the bodies follow A, so a held B sees V(A) − V(B) across its n+ junction and V(B) − V(A) across its p+ junction, up to 600 mV when A and B are at opposite ends. Both currents flow into B, so B is pulled towards the body.

With the edges tie, no junction of B is forward-biased anywhere in the span, and one of them is at zero bias at each end. With the rails tie, both junctions of B are reverse-biased by at least 675 mV. Its small net figure on the new cell is the difference of two reverse currents of opposite sign, the n+ junction drawing current out of B and the p+ junction pushing current in, each of about 8 pA by the netlist (see the hand figures below). On the old cell the n+ junction is larger, so the net is 9.395 pA.

At the reverse-biased points the simulated leakage agrees closely with the hand figure of the junctions (−8.444 pA against −8.421 pA for edges), so the junctions and not the channel set the hold leakage. At 600 mV forward the simulation is slightly lower than the hand figure, as in the hand check below.

## Junction hand check

The check is run on one nfet_01v8 with the geometry of X1 of the extracted cell (W = 4 µm, L = 0.15 µm, drain ad = 0.56 µm² and pd = 4.28 µm, source as = 1.06 µm² and ps = 8.53 µm) at ff, 85 °C. The drain is reverse-biased with the source and gate on the body, and the source of a second device is forward-biased with the drain and gate on the body. The body current of each device is its junction current alone.

The parameters are read from bin nshort_model.24 of the continuous model file. The ff parameter file sets none of them.

| Parameter | Value |
| --- | --- |
| jss | 2.75 × 10⁻³ A/m² |
| jsws | 6 × 10⁻¹⁰ A/m |
| jswgs | 0 (default) |
| njs | 1.2928 |
| xtis | 2 |
| tnom | 30 °C |
| permod, diomod | 1, 1 |

BSIM4 scales jss, jsws and jswgs by exp((Eg(Tnom)/(kTnom/q) − Eg(T)/(kT/q) + xtis·ln(T/Tnom)) / njs), with Eg(T) = 1.16 − 7.02 × 10⁻⁴ T²/(T + 1108) eV. This gives Eg(Tnom) = 1.11428 eV, Eg(T) = 1.09858 eV and a factor of 304.4, so jss(T) = 0.8371 pA/µm² and jsws(T) = 0.1826 pA/µm. With permod = 1 the perimeter includes the gate edge, which BSIM4 subtracts, so the sidewall is pd − W = 0.28 µm for the drain and ps − W = 4.53 µm for the source. The saturation currents are 0.5199 pA for the drain and 1.7147 pA for the source, and the junction current is Is·(exp(V/(njs·kT/q)) − 1) + gmin·V.

| Junction | Bias | Hand | Simulated | Simulated / hand |
| --- | ---: | ---: | ---: | ---: |
| drain, reverse | 0.60 V | 0.52051 pA | 0.52051 pA | 1.0000 |
| source, forward | 0.30 V | 3158.2 pA | 3158.1 pA | 1.0000 |

The two agree within the 20 % that would catch a factor of 2. The forward current of the same source junction against bias shows how fast a forward-biased node leaks:

| Forward bias | Hand | Simulated | Simulated / hand |
| ---: | ---: | ---: | ---: |
| 0.1 V | 19.308 pA | 19.308 pA | 1.0000 |
| 0.2 V | 256.02 pA | 256.02 pA | 1.0000 |
| 0.3 V | 3158.2 pA | 3158.1 pA | 1.0000 |
| 0.4 V | 38740 pA | 38721 pA | 0.9995 |
| 0.5 V | 4.7497 × 10⁵ pA | 4.7301 × 10⁵ pA | 0.9959 |
| 0.6 V | 5.8233 × 10⁶ pA | 5.6836 × 10⁶ pA | 0.9760 |

Above 0.4 V the simulation falls slightly below the diode equation. The device then also conducts through its channel (42.85 µA at 0.6 V), and the drop of that current in the source and body resistances of the model takes some of the bias off the junction.

## Extraction of B

Magic gives a device whose source and drain are on the same net (a dummy) the whole diffusion of that net on one terminal, while the other terminals on the net keep their own shares. The extracted netlist therefore counts the junction of B more than once. The drawn diffusion of B was measured in the GDS of the cell with KLayout. The net was traced from the label B down through met2, via, met1, mcon, li1 and licon to the source and drain islands (diff 65/20 less poly), which were split by nsdm (93/44) and psdm (94/20). Taps are not included. The gate edge is the length of island edge shared with a gate.

In the new cell the source of X0 carries 2.74 µm² and 22.18 µm, exactly the drawn n+ of B, and the source of X2 carries 3.7675 µm² and 29.68 µm, exactly the drawn p+ of B. The sources of X7 and X3 are left empty.

| Cell | Implant | | Area | Perimeter | Sidewall (less gate edge) | Hand Is at ff, 85 °C |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| new | n+ | netlist | 4.67 µm² | 37.55 µm | 23.55 µm | 8.22 pA |
| new | n+ | drawn, 4 islands | 2.74 µm² | 22.18 µm | 6.18 µm | 3.422 pA |
| new | n+ | ratio | 1.704 | 1.693 | 3.811 | 2.402 |
| new | p+ | netlist | 6.4212 µm² | 50.3 µm | 31.05 µm | 8.421 pA |
| new | p+ | drawn, 4 islands | 3.7675 µm² | 29.68 µm | 7.68 µm | 2.096 pA |
| new | p+ | ratio | 1.704 | 1.695 | 4.043 | 4.017 |
| old | n+ | netlist | 7.8838 µm² | 62.15 µm | 45.15 µm | 14.85 pA |
| old | n+ | drawn, 3 islands | 4.505 µm² | 35.59 µm | 18.59 µm | 7.166 pA |
| old | n+ | ratio | 1.750 | 1.746 | 2.429 | 2.072 |
| old | p+ | netlist | 3.2462 µm² | 27.15 µm | 20.15 µm | 5.452 pA |
| old | p+ | drawn, 3 islands | 1.855 µm² | 15.59 µm | 8.59 µm | 2.328 pA |
| old | p+ | ratio | 1.750 | 1.742 | 2.346 | 2.342 |

The area is over-counted by 1.7 times, but the sidewall that BSIM4 uses is over-counted by about 4 times in the new cell. The whole-net perimeter sits on a 2 µm dummy, so only 2 µm of gate edge is taken off it, and most of the gate edges of the net are counted as sidewall.

A netlist with the drawn areas was made by giving the remainder (drawn total less the other terminals of B) in equal shares to the whole-net terminal and the empty one. This keeps the gate edge of every terminal, so the sums of area and sidewall equal the drawn ones. Leakage out of B at ff, 85 °C:

| Gate, tie | Netlist | B −300, A +300 mV | B 0, A 0 mV | B +300, A −300 mV | Largest (at) |
| --- | --- | ---: | ---: | ---: | --- |
| new, edges | extracted | −8.444 pA | −0.1987 pA | 8.241 pA | −8.444 pA (−300, +300 mV) |
| new, edges | drawn areas | −2.118 pA | 1.326 pA | 3.443 pA | 3.443 pA (+300, −300 mV) |
| new, edges | ratio | 3.986 | signs differ | 2.394 | |
| old, rails | extracted | 9.38 pA | 9.393 pA | 9.395 pA | 9.395 pA (+300, −300 mV) |
| old, rails | drawn areas | 4.825 pA | 4.839 pA | 4.841 pA | 4.841 pA (+300, −300 mV) |
| old, rails | ratio | 1.944 | 1.941 | 1.941 | |

The extracted netlist overstates the hold leakage of the new cell with the edges tie by 2.4 to 4 times, and that of the old cell by 1.9 times. The junction capacitance of B is computed from the same figures, so it is overstated in transient runs too.

## Verdict

- Nodes held near VCOM (B and X of the integrator) can take the vcom tie, because their junctions then sit near zero bias, and it gives the lowest on-resistance (2.76 kΩ at worst, 1.11 kΩ at VCOM, at ss). The edges tie also keeps them reverse-biased, at 7.23 kΩ at worst.
- Nodes that move over the span while held (Y) need the edges tie. It is the only tie that keeps every junction of a held node out of forward bias over the whole span at a reasonable on-resistance (7.23 kΩ at ss against 30.67 kΩ on the rails). Its margin is zero at the span ends, so a held node that goes beyond VCOM ± 0.3 V forward-biases a junction.
- The vcom tie forward-biases the junctions of a node held at a span end by 300 mV (1.515 × 10⁴ pA, about 15 nA, at ff, 85 °C), and the source tie forward-biases them by up to 600 mV when A moves to the other end (2.726 × 10⁷ pA, about 27 µA). In both cases the body sits at a potential that the held node can be below (n+) or above (p+). The source tie is therefore not usable for any held node whose far side moves.
- The hold leakage of the edges tie is 8.444 pA at worst by the extracted netlist and 3.443 pA with the drawn areas. Leakage figures taken from the extracted netlist must be read with the over-count of B in mind.

## Running

```
python3 studies/switch_body/run.py [NETLIST [OLD_NETLIST]] [--gds GDS] [--old-gds OLD_GDS]
```

The runner needs Python 3, ngspice on the PATH and `PDK_ROOT`. NETLIST defaults to `build/extracted/transmission_gate.spice`, which `signoff extract signoff/primitives_sky130.toml transmission_gate` writes from the project root. The runner stops with a message if it is missing. OLD_NETLIST is the old cell for the before figures, which are skipped without it. GDS defaults to `build/sky130/transmission_gate.gds`. The drawn areas are measured by `drawn.py`, which runs in `.venv/sky130/bin/python` for its klayout module. If either is missing, that part is skipped and listed at the end of `results.txt`.

The runner places the corner models, the cell (wrapped with its body pins in the order of the new cell) and the tie below the title line of `ron.sp`, `leak.sp` and `junction.sp`, and runs up to four single-threaded ngspice processes at a time. It writes `results.csv` (corner, tie, offset_mv, ron_kohm for all 61 levels, with the old cell as tie `old_rails`) and `results.txt`.

`results.txt` was written by this command on commit e991f7e, with ngspice-45, in about 4 s:

```
python3 studies/switch_body/run.py build/extracted/transmission_gate.spice build/old_transmission_gate/transmission_gate.spice --old-gds build/old_transmission_gate/transmission_gate.gds
```

Every figure in this note is copied from `results.txt`. No run failed or was skipped.
