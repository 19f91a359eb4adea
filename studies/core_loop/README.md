# Settling of the core in its two loops

The amplifier of the integrator is the current-limited cascode inverter, biased by its own mirror from 5 µA. It closes two loops. In P1 the auto-zero switch S6 shorts G to N, so G settles to the trip point VM on C3. In P2 the core holds X at virtual ground while C1 dumps its charge into C2 and the 1 pF load of the next stage joins VOUT. We simulate both loops on SKY130 with the schematic netlists of the generators and check them against the settling budget of "isecap architecture", section Budgets:

| Loop | Limit |
| --- | --- |
| auto-zero | \|v(G) − VM\| ≤ 0.1 mV from 450 ns on, starting 0.3 V above or below VM |
| P2 | error ≤ 0.1 % of a 20 mV output step at 470 ns after P2 starts |

Every figure passes at ss, tt and ff. No run failed.

## Testbenches

The runner writes the netlists of cascode_inverter, bias_mirror and transmission_gate from the generators into `build/core_loop/cells.sp` on every run, so the figures always belong to the current sizes, which it lists at the top of `results.txt`. In both decks the mirror takes 5 µA from VDD into IBIAS and drives VBH, VBP, VBN and VBF of the core.

### Auto-zero (`autozero.sp`)

S6 is the project's transmission gate, closed with CK at VDD and CKB at 0. Its wells are tied as in the switch bench (NBODY at VCOM − 0.3 V, PBODY at VCOM + 0.3 V) and VSS is at 0. A is on N and B, the side that carries the dummies, is on G, as in the switch table of "isecap architecture", section Nodes and switches. C3 is 3 pF from G to ground.

Two ideal switches hold G and N at the start level through the operating point and open within 10 ps of t = 0. The deck first finds VM from the operating point of a second core with G tied to N, then starts the loop at VM + 0.3 V and at VM − 0.3 V, and finally at VM + 10 mV for the time constants (see the hand check). The trip-point core and a third core that gives Gm run on a mirror of their own, so that the mirror of the loop carries exactly one core as in the block. Gm is the AC current into N per volt on G at 1 kHz, with G biased at VM and N held at VM.

With `frozen = 1` the bias pins of the core are fed from copies of the mirror outputs that a 1 s low-pass holds at the operating point. The runner uses this once, at tt, to show what the motion of the mirror nodes adds to the settling.

### P2 (`p2.sp`)

C1 = C2 = 1 pF, C3 = 3 pF, 50 fF from X to ground and 1 pF of load. The switches are ngspice `sw` elements of 1 Ω on and 1 TΩ off, except S6 (below).

| Switch | Connects | Closed in |
| --- | --- | --- |
| S1 | VIN to A | P1 |
| S3 | B to VCOM | P1 |
| S5 | X to VCOM | P1 |
| S6 | G to N | P1 |
| reset | load to VCOM | P1 |
| hold | Y to the start level | P1 |
| S2 | A to VCOM | P2 |
| S4 | B to X, through 20 kΩ | P2 |
| S7 | N to Y | P2 |
| load | Y to the load | P2 |

The 20 kΩ stands for S2 and S4 together. The operating point is the settled end of P1, so C3 holds exactly VM − VCOM, C1 holds VIN − VCOM, the load is at VCOM and C2 holds the start level of VOUT against X at VCOM. P1 opens within 100 ps of t = 0 and P2 closes with a 100 ps edge centred on 5 ns, which is taken as the start of P2. S2 and S7 close with P2, not on a delayed phase. P2 lasts 5 µs.

VIN − VCOM is +20 mV, which moves VOUT up. The output starts at the bottom of the span (VCOM − 0.3 V) and at the top (VCOM + 0.28 V). The figures are:

- VOUT(start), Y 50 ps before the middle of the P2 edge, and VOUT(end), Y at 5 µs into P2.
- The error at 470 ns, |VOUT(470 ns) − VOUT(end)| over |VOUT(end) − VOUT(start)|.
- The time at which the error last exceeds 0.1 % of the step.

S6 is a 1 S conductance scaled by the P1 voltage, so it is exactly open in P2, with 1 PΩ across it. An `sw` element cannot be used here, because 1 TΩ passes 0.67 pA from N to G at the top of the span at ff. That charge goes through C3 into C2 and moves VOUT steadily through the long P2. A ratio of 10¹⁵ between the off and on resistance of an `sw` element stops ngspice at the P2 edge (timestep too small). The runner keeps one case at ff with 1 TΩ across the open S6 to show the size of the effect.

### Corners and simulator

| Corner | Process | Passives | Temperature | VDD | VCOM |
| --- | --- | --- | ---: | ---: | ---: |
| ss | ss | high | 0 °C | 1.62 V | 0.810 V |
| tt | tt | nominal | 27 °C | 1.80 V | 0.900 V |
| ff | ff | low | 85 °C | 1.95 V | 0.975 V |

The model files are those of the process section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, with the resistor and capacitor files of the wanted corner swapped in by name. Each ngspice process runs in its own folder under `build/core_loop/` with `set ngbehavior=hsa` and `set num_threads=1` in its `.spiceinit` and OMP_NUM_THREADS=1, at most three at a time. The transients use reltol = 10⁻⁶, vntol = 0.1 µV, gmin = 10⁻¹⁵ S and a maximum step of 0.5 ns. Nothing is random.

## Running

```
python3 studies/core_loop/run.py
```

The runner needs `.venv/sky130` (from `make venvs`) for the generators, ngspice on the PATH and `PDK_ROOT`. It clears `build/core_loop/`, runs 12 ngspice processes in about 50 s and writes `results.txt` and `results.csv` (one row per figure, with its limit and verdict where it has one). It exits non-zero if a run fails, and lists the failure in `results.txt`.

## Results

`results.txt` was written by the command above on 2026-12-24 at 08:49 UTC, on commit 7226aea, with ngspice-45. The figures are the same as those of the first run at 08:12 UTC, on the same sizes before they were committed. Every figure below is copied from it.

Auto-zero, VM from the tied core:

| Corner | VM | Start | Last outside 0.1 mV | \|v(G) − VM\| at 450 ns | Verdict |
| --- | ---: | --- | ---: | ---: | --- |
| ss | 0.612974 V | VM + 0.3 V | 93.5 ns | 0.0001 µV | pass |
| ss | 0.612974 V | VM − 0.3 V | 182.0 ns | 0.0025 µV | pass |
| tt | 0.647805 V | VM + 0.3 V | 120.8 ns | 0.0006 µV | pass |
| tt | 0.647805 V | VM − 0.3 V | 143.5 ns | 0.0044 µV | pass |
| ff | 0.604452 V | VM + 0.3 V | 99.5 ns | 0.2268 µV | pass |
| ff | 0.604452 V | VM − 0.3 V | 131.4 ns | 0.1990 µV | pass |

P2, +20 mV step:

| Corner | Start | VOUT(start) | VOUT(end) | Step | Error at 470 ns | Within 0.1 % | Verdict |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| ss | bottom | 0.510000 V | 0.530027 V | 20.0274 mV | 0.0038 % | 333.6 ns | pass |
| ss | top | 1.090000 V | 1.109867 V | 19.8669 mV | 0.0108 % | 377.4 ns | pass |
| tt | bottom | 0.600000 V | 0.620014 V | 20.0143 mV | 0.0000 % | 213.2 ns | pass |
| tt | top | 1.180000 V | 1.199800 V | 19.8002 mV | 0.0001 % | 265.1 ns | pass |
| ff | bottom | 0.675000 V | 0.694949 V | 19.9486 mV | 0.0000 % | 216.8 ns | pass |
| ff | top | 1.255000 V | 1.274480 V | 19.4796 mV | 0.0001 % | 273.1 ns | pass |

The worst case is ss at the top, with 0.0108 % against 0.1 % and 93 ns of the 470 ns to spare.

### Tolerance check

The runner repeats the P2 case with the largest error (ss, top) with reltol = 5 × 10⁻⁷ and vntol = 0.05 µV. The error at 470 ns moves from 0.01078 % to 0.01077 %, a shift of 5 × 10⁻⁶ %, against the allowed 0.01 %. The time within 0.1 % stays at 377.4 ns.

## Hand check

For the auto-zero loop the time constant is C3/Gm, because the current of the core flows through S6 into C3 and N has little capacitance of its own. We compare it with the decay of the 10 mV start, from 60 % to 20 % of the start and over the tail from 1 % to 0.1 %:

| Corner | Gm | C3/Gm | 60 % to 20 % | Ratio | 1 % to 0.1 % | Ratio |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| ss | 178.4 µS | 16.82 ns | 16.81 ns | 1.00 | 19.14 ns | 1.14 |
| tt | 323.2 µS | 9.28 ns | 11.36 ns | 1.22 | 17.54 ns | 1.89 |
| ff | 297.7 µS | 10.08 ns | 11.48 ns | 1.14 | 14.03 ns | 1.39 |

The main pole agrees within 22 %. The hand figure leaves out the gate capacitance of the input devices (192 µm² of PMOS and 24 µm² of NMOS gate at L = 1 µm), which adds to C3 on G. The tail is slower, by 1.89 times at tt. With the bias pins of the core frozen at tt the tail falls to 11.09 ns (10.84 ns from 60 % to 20 %), and the ±0.3 V starts leave 0.1 mV at 75.6 ns and 122.3 ns instead of 120.8 ns and 143.5 ns. The tail is therefore the mirror. Its nodes are disturbed through the gate capacitance of the core as N swings and recover at the speed of the 5 µA branches. This costs up to 45 ns at tt, and every start still settles with more than 250 ns to spare.

For P2 the hand figure is 1.6 pF / (0.47 Gm) + 20 kΩ × 1 pF, with the load, β and series resistance of the settling budget and Gm from the auto-zero deck. It is compared with the decay of the error from 1 % to 0.1 % of the step:

| Corner | Start | Hand | Simulated | Ratio |
| --- | --- | ---: | ---: | ---: |
| ss | bottom | 39.09 ns | 41.58 ns | 1.06 |
| ss | top | 39.09 ns | 41.61 ns | 1.06 |
| tt | bottom | 30.53 ns | 30.15 ns | 0.99 |
| tt | top | 30.53 ns | 30.18 ns | 0.99 |
| ff | bottom | 31.44 ns | 30.46 ns | 0.97 |
| ff | top | 31.44 ns | 30.81 ns | 0.98 |

The two agree within 6 %. The RC of the 20 kΩ is two thirds of the time constant at tt and ff and half of it at ss, so the switch resistance in series with C1 costs more settling time than the core at tt and ff and as much at ss.

## Observations

- VM lies below VCOM at every corner, by 0.197 V at ss, 0.252 V at tt and 0.371 V at ff. At ff it is 71 mV below the bottom of the span and so below NBODY of S6, which forward-biases the n+ junctions of S6 on G and N by 71 mV while it auto-zeroes. The 0.2 µV left at 450 ns at ff, against less than 5 nV at ss and tt, fits a junction current into G. That cause was not checked by a run, and the amount is far below the limit.
- The settled step at the top of the span is short of 20 mV (19.48 mV at ff). This is the finite-gain leak of the gain-error budget, which grows with |VOUT − VM|, and it is judged by the transfer bench. It does not enter the settling figure, which is taken against VOUT(end).
- With 1 TΩ across the open S6 at ff, top, the error at 470 ns rises from 0.00014 % to 0.02600 %, because VOUT drifts by about 1 µV/µs for the rest of the 5 µs P2 and VOUT(end) moves with it. The settling bench of the architecture takes its reference at the end of a P2 ten times longer, so on the extracted block the leakage of the real S6 into G enters its figure in the same way. The study "Body ties of the transmission gate" gives up to 8.4 pA out of a held node of the gate at ff and 85 °C. Scaled from the 0.67 pA case, that would be about 0.3 %, above the limit, and 0.13 % for the 3.4 pA that the same study finds with the drawn junction areas. This is an estimate, not a run, and it should be looked at before the settling bench is trusted at ff.

## Not run

- Extracted netlists. Every figure is from the schematic, without wiring capacitance on G, N, X or the mirror nodes.
- Real switches in the P2 loop. S2 and S4 are a fixed 20 kΩ, the other switches are ideal, S7 has 1 Ω instead of the resistance of a transmission gate, and S2 and S7 close with P2 instead of P2D. Charge injection and clock feedthrough are absent.
- P1 of the integrator as a transient. The P2 deck starts from an exactly settled P1, so no auto-zero residue is carried into P2.
- Falling output steps (VIN − VCOM = −20 mV) and starts inside the span.
- The tolerance check on the auto-zero figures, and halving of the maximum step or of abstol. Only reltol and vntol were halved, on the one P2 case.
- SG13G2, the crossings outside the three corners, mismatch and noise.
