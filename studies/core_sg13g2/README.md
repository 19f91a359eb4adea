# Amplifier core topologies on SG13G2

The plain cascoded inverter on SG13G2 keeps at best a few hundred V/V at the ends of VCOM ± 0.2 V (studies/core_headroom), and a current-limited stack puts its trip point VM outside the output range. We tried four cores built of sg13_lv_nmos and sg13_lv_pmos alone, each with its biases from a mirror of the same devices fed by 5 µA. All of them keep the inverter form: both input devices sit on G, and the stack biases itself at VM when G is shorted to N. The target is 2800 V/V over the whole span, where VM stays within VCOM ± 0.1 V ("isecap architecture", Amplifier and bias).

| Topology | Core | Biases |
|---|---|---|
| `long_nmos` | plain cascoded inverter, NMOS input and cascode at L = 4 µm, so that the PMOS side carries the gain | cascode gates from an NMOS and a PMOS diode of the mirror |
| `limited` | header-limited stack as on SKY130, footer fully on, the NMOS cascode regulated by a level-shifted amplifier | header and PMOS cascode gates from PMOS diodes of the mirror |
| `regulated` | plain cascoded inverter, each cascode regulated by one common-source amplifier whose gate is the node under the cascode | loads of the amplifiers from the mirror |
| `boosted` | plain cascoded inverter, each cascode regulated by a level-shifted amplifier: a follower of the other type lifts n_drain (or drops p_drain) into the input range of a common source | sources, sinks and loads of the amplifiers from the mirror |

In `regulated` the node under each cascode sits at the VGS of its amplifier, which falls from ss to ff while the input device needs more Vds at ff. In `boosted` that node is the VGS of the common source less the VSG of the follower, so the two thresholds cancel and the node stays at 0.2 to 0.3 V from the rail at every corner. The sizes of every topology are listed at the end of `results.txt`.

## Benches

`run.py` writes every deck itself and runs at most six single-threaded ngspice processes. The models are those of `cornerMOSlv.lib`, loaded with the kit's .spiceinit.

| Corner | Models | VDD (V) | Temperature (°C) |
|---|---|---:|---:|
| tt | mos_tt | 1.20 | 27 |
| ss | mos_ss | 1.08 | 0 |
| ff | mos_ff | 1.32 | 85 |
| sf_low, sf_high | mos_sf | 1.08, 1.32 | 0, 85 |
| fs_low, fs_high | mos_fs | 1.08, 1.32 | 0, 85 |

- Gain. A DC servo holds N at each level of VCOM ± 0.2 V in 10 mV steps through a 1 GH choke into G, with 1.6 pF on N. At each level the deck takes the operating point, the gain at 10 Hz and the unity-gain frequency, and Gm is the unity-gain frequency times 2π × 1.6 pF. The margin is Vds − Vdsat (`vdss` of the PSP model) of the input and cascode devices, the smallest over the span.
- Trip point. G tied to N, VM at the corner's VDD and dVM/dVDD from VDD ± 10 mV. The core, its amplifiers and the mirror each have their own supply ammeter.
- Auto-zero. G starts at VCOM + 0.2 V with 3 pF to ground and N at VCOM − 0.2 V with 1.6 pF, and a transmission gate of sg13_lv devices (2 and 4 µm wide, 0.13 µm long, gates at the rails) joins them. The figure is v(G) at 450 ns less VM, and the time is the last one at which v(G) lay 0.1 mV or more from its value at 1.35 µs.

```
export PDK_ROOT=...   # the folder that holds ihp-sg13g2
python3 studies/core_sg13g2/run.py --jobs 6 > studies/core_sg13g2/results.txt
python3 studies/core_sg13g2/run.py --check --topology boosted --corner tt --corner ss --corner ff >> studies/core_sg13g2/results.txt
```

The whole run takes about two minutes on this machine. Every figure below is copied from `results.txt`.

## Results

Lowest gain over the span, in V/V, with the gains at both ends and VM against VCOM:

| Topology | Corner | Lowest (at mV) | Low end | High end | Gm (µS) | VM − VCOM (mV) | dVM/dVDD |
|---|---|---|---:|---:|---:|---:|---:|
| long_nmos | tt | 145 (−200) | 145 | 152 | 157.9 | −41 | 0.543 |
| long_nmos | ss | 553 (−200) | 553 | 711 | 150.0 | −56 | 0.528 |
| long_nmos | ff | 57 (−200) | 57 | 65 | 117.3 | −4 | 0.564 |
| limited | tt | 961 (+200) | 2045 | 961 | 93.3 | +46 | 0.588 |
| limited | ss | 1960 (+200) | 9546 | 1960 | 98.9 | +21 | 0.595 |
| limited | ff | 198 (+200) | 367 | 198 | 55.3 | +67 | 0.446 |
| regulated | tt | 3056 (+200) | 3832 | 3056 | 150.1 | +2 | 0.618 |
| regulated | ss | 134 (+200) | 20081 | 134 | 112.9 | −20 | 0.547 |
| regulated | ff | 707 (−200) | 707 | 1033 | 113.3 | +126 | 0.789 |
| boosted | tt | 7012 (−200) | 7012 | 7062 | 162.6 | −42 | 0.434 |
| boosted | ss | 19189 (−200) | 19189 | 23780 | 151.3 | −26 | 0.490 |
| boosted | ff | 3184 (−200) | 3184 | 3894 | 131.5 | −80 | 0.321 |

Currents, saturation and auto-zero at tt, ss and ff:

| Topology | Corner | Core (µA) | Amplifiers (µA) | Mirror (µA) | Worst margin (mV, device, level) | Auto-zero at 450 ns (mV), settled (ns) |
|---|---|---:|---:|---:|---|---|
| long_nmos | tt | 18.9 | 0 | 15.1 | −85, nmos, −200 | 0.0000, 213 |
| long_nmos | ss | 9.4 | 0 | 14.7 | −16, ncascode, −200 | 0.0000, 233 |
| long_nmos | ff | 26.6 | 0 | 15.4 | −198, nmos, −200 | 0.0000, 285 |
| limited | tt | 11.9 | 2.8 | 20.2 | −105, nmos, −200 | +0.0060, 353 |
| limited | ss | 6.0 | 2.6 | 19.5 | −9, nmos, −200 | +0.0170, 328 |
| limited | ff | 16.7 | 3.0 | 20.6 | −168, nmos, −200 | +0.4270, 539 |
| regulated | tt | 15.5 | 2.6 | 9.9 | −114, nmos, −200 | +0.0010, 201 |
| regulated | ss | 6.7 | 2.3 | 9.7 | −234, pcascode, +200 | +0.0020, 313 |
| regulated | ff | 15.2 | 2.9 | 10.1 | −397, nmos, −200 | 0.0000, 270 |
| boosted | tt | 19.1 | 7.0 | 14.8 | −95, pmos, +200 | 0.0000, 218 |
| boosted | ss | 7.3 | 6.6 | 14.3 | +2, pmos, +200 | +0.0090, 356 |
| boosted | ff | 31.1 | 7.4 | 15.2 | −235, pmos, +200 | 0.0000, 259 |

The sf and fs corners, at 1.08 V and 0 °C and at 1.32 V and 85 °C, for the chosen core:

| Corner | Lowest (at mV) | Low end | High end | Gm (µS) | VM − VCOM (mV) | dVM/dVDD | Auto-zero (mV), settled (ns) |
|---|---|---:|---:|---:|---:|---:|---|
| sf_low | 10909 (+200) | 11046 | 10909 | 149.2 | −17 | 0.395 | 0.0000, 215 |
| sf_high | 3801 (−200) | 3801 | 5896 | 120.4 | −64 | 0.265 | 0.0000, 236 |
| fs_low | 5161 (−200) | 5161 | 6438 | 163.0 | −52 | 0.529 | 0.0000, 223 |
| fs_high | 3040 (−200) | 3040 | 3442 | 143.7 | −61 | 0.480 | 0.0000, 263 |

`results.txt` gives the same figures for the other three topologies at sf and fs. No run failed.

## Choice

Three topologies keep VM within VCOM ± 0.1 V at tt, ss and ff: `long_nmos`, `limited` and `boosted`. `regulated` trips 126 mV above VCOM at ff, because its NMOS input falls deep into triode there. Of the three, `boosted` has by far the largest margin against 2800 V/V: its lowest gain is 3184 V/V at ff and 3040 V/V at fs_high, against 553 V/V for `long_nmos` at its best corner and 198 V/V for `limited` at ff. It is the SG13G2 core, and the cells cascode_inverter and bias_mirror are drawn from it (`doc/cascode_inverter.rst`). The other three count as the recorded attempts.

- `long_nmos` fails because its fixed cascode gates cannot follow the output, and at ff the input NMOS needs about 0.4 V of Vds for saturation against the 0.46 V that lies below the span.
- `limited` puts VM within the window only with a narrow, long input NMOS that runs near its limit current, and then the fixed PMOS cascode loses the top of the span. At ff its auto-zero is 0.43 mV off at 450 ns.
- In `boosted` the input devices still run in triode at the span ends at tt and ff, down to −235 mV of margin, because VM near VCOM leaves each input device about 0.4 V of Vdsat at ff. The gain comes from the regulated cascodes, which keep their margin. A short input NMOS (L = 0.5 µm) has a higher threshold than at 1 µm at ff, which lowers its Vdsat by about 30 mV, so it was chosen although it will bring more mismatch and flicker noise. Neither was simulated here.
- The trip point of `boosted` lies 80 mV below VCOM at ff, 20 mV inside the window, and the core with its amplifiers draws 38.5 µA at ff.

## Checks

The AC gain at VCOM was compared with the slope of a DC sweep of G by ±5 µV around the point that the servo found (`--check`): 7898 V/V against 7915 at tt, 22795 against 22654 at ss and 4604 against 4604 at ff. The inverter bench runs the schematic cells on the same sizes and bias, and `tests/test_sg13g2_amplifier_cells.py` holds its lowest gain at tt to within 1 dB of this runner's figure.
