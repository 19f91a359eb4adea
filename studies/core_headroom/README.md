# Cascoded inverter core headroom

The integrator amplifier is a cascoded CMOS inverter. We probe the core on its own: input PMOS (P1) with its source at VDD, cascode PMOS (P2) with its gate on VBP, cascode NMOS (N2) with its gate on VBN and input NMOS (N1) with its source at ground. Both inputs are tied at G, the output N sits between the two cascodes and carries a 1 pF load. Bulks go to the rails. VBN and VBP are ideal sources in this study only.

A DC servo holds N at the target level. It drives G through a 1 GH choke, and a 1 F capacitor ties G to the AC source, so the loop is open at 10 Hz. The gain is |v(N)/v(G)| at 10 Hz. It is measured with N at VCOM − span, VCOM and VCOM + span (low, VCOM and high in the tables).

| Kit | Corner | VDD (V) | Temperature (°C) | Span (V) | Output range at N (V) |
| --- | --- | ---: | ---: | ---: | --- |
| SG13G2 | ss | 1.08 | 0 | ±0.2 | 0.34 to 0.74 |
| SG13G2 | tt | 1.20 | 27 | ±0.2 | 0.40 to 0.80 |
| SG13G2 | ff | 1.32 | 85 | ±0.2 | 0.46 to 0.86 |
| SKY130 | ss | 1.62 | 0 | ±0.3 | 0.51 to 1.11 |
| SKY130 | tt | 1.80 | 27 | ±0.3 | 0.60 to 1.20 |
| SKY130 | ff | 1.95 | 85 | ±0.3 | 0.675 to 1.275 |

## Cascode bias

A bias cell cannot follow the output, so each size and corner gets one (VBN, VBP) pair for all three levels. We scan VBN from 0.2 V to VDD and VBP from 0 V to VDD − 0.2 V in 40 mV steps on SG13G2 (60 mV on SKY130), then in 10 mV steps within ±40 mV of the best point. The pair kept is the one with the highest of the three-level minimum gains.

Only pairs whose VCOM current is at least 90 % of the highest VCOM current on the grid are kept. Without that limit the search finds a starved stack, with the input PMOS in triode and a cascode acting as the current source. Such a point can show a high gain, but its current and gm are far too low for the integrator. The second table of each kit drops this limit and gives the best gain at each level with its own bias, which is an upper bound for the size.

The margins are Vds − Vdsat from the models' own operating-point values (`vdss` in the SG13G2 PSP model, `vdsat` in the SKY130 BSIM4 model). `results.txt` also lists Vgs − Vth for every device.

## Running

```
export PDK_ROOT=...   # the folder that holds sky130A and ihp-sg13g2
python3 studies/core_headroom/run.py > studies/core_headroom/results.txt
```

The runner needs only Python 3 and ngspice (we used ngspice-45). It places the corner library, temperature, sizes and grid below the title line of `sg13g2.sp` or `sky130.sp`, runs at most two single-threaded ngspice processes at a time and prints the tables. The full run took 60 minutes on this machine. Every figure below is copied from `results.txt`, which this command wrote.

The AC method was compared once with a DC sweep of G for SG13G2 tt, size 1/1 8/1 at the chosen bias, in a one-off run that is not part of the runner. Its slope at N = VCOM was 85.8 V/V, against 86 V/V from the AC figure.

## Sizes

Sizes are given as NMOS W/L and PMOS W/L in µm, and the cascodes match the input devices unless marked "cascodes ×4", where they are four times wider. L = 1 µm is the plan's rule, and we also tried L = 0.5 µm. The L = 2 µm sizes and the wide cascodes go beyond the rule on purpose, to see whether any size reaches 2000. On SG13G2 the core current at tt is 10 to 40 µA for the L = 1 µm sizes.

## SG13G2 results

Gain at the chosen bias (I is the core current at VCOM):

| Size N, P (W/L µm) | Corner | VBN (V) | VBP (V) | I (µA) | Low (V/V) | Low (dB) | VCOM (V/V) | VCOM (dB) | High (V/V) | High (dB) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1/1 8/1 | ss | 0.70 | 0.27 | 7.1 | 115 | 41.2 | 333 | 50.5 | 214 | 46.6 |
| 1/1 8/1 | tt | 1.20 | 0.21 | 19.6 | 29 | 29.3 | 86 | 38.7 | 70 | 36.9 |
| 1/1 8/1 | ff | 1.32 | 0.12 | 33.8 | 7 | 16.9 | 26 | 28.3 | 27 | 28.7 |
| 0.5/1 4/1 | ss | 0.70 | 0.27 | 3.4 | 121 | 41.7 | 339 | 50.6 | 218 | 46.8 |
| 0.5/1 4/1 | tt | 1.20 | 0.22 | 9.8 | 29 | 29.2 | 86 | 38.7 | 70 | 36.9 |
| 0.5/1 4/1 | ff | 1.32 | 0.11 | 17.1 | 7 | 16.6 | 25 | 27.8 | 26 | 28.3 |
| 2/1 16/1 | ss | 0.70 | 0.26 | 15.0 | 104 | 40.4 | 333 | 50.4 | 194 | 45.8 |
| 2/1 16/1 | tt | 1.20 | 0.21 | 40.1 | 28 | 29.1 | 84 | 38.5 | 67 | 36.5 |
| 2/1 16/1 | ff | 1.32 | 0.12 | 68.0 | 7 | 16.9 | 26 | 28.3 | 27 | 28.6 |
| 1/1 8/1, cascodes ×4 | ss | 0.62 | 0.32 | 7.4 | 441 | 52.9 | 763 | 57.7 | 444 | 52.9 |
| 1/1 8/1, cascodes ×4 | tt | 0.65 | 0.33 | 18.1 | 98 | 39.8 | 208 | 46.3 | 97 | 39.7 |
| 1/1 8/1, cascodes ×4 | ff | 0.76 | 0.24 | 31.7 | 17 | 24.7 | 99 | 39.9 | 50 | 34.0 |
| 0.5/0.5 4/0.5 | ss | 0.74 | 0.25 | 4.9 | 180 | 45.1 | 475 | 53.5 | 193 | 45.7 |
| 0.5/0.5 4/0.5 | tt | 1.20 | 0.18 | 15.8 | 30 | 29.7 | 75 | 37.5 | 62 | 35.8 |
| 0.5/0.5 4/0.5 | ff | 1.32 | 0.15 | 29.9 | 8 | 18.4 | 26 | 28.3 | 25 | 28.1 |
| 1/0.5 8/0.5 | ss | 0.74 | 0.24 | 10.4 | 169 | 44.6 | 459 | 53.2 | 172 | 44.7 |
| 1/0.5 8/0.5 | tt | 1.20 | 0.18 | 32.0 | 30 | 29.7 | 75 | 37.5 | 62 | 35.8 |
| 1/0.5 8/0.5 | ff | 1.32 | 0.16 | 59.4 | 9 | 18.7 | 27 | 28.7 | 26 | 28.3 |
| 2/2 16/2 | ss | 0.83 | 0.19 | 9.5 | 77 | 37.8 | 1241 | 61.9 | 216 | 46.7 |
| 2/2 16/2 | tt | 1.20 | 0.21 | 22.3 | 25 | 28.1 | 99 | 39.9 | 71 | 37.1 |
| 2/2 16/2 | ff | 1.01 | 0.09 | 32.8 | 7 | 16.3 | 24 | 27.6 | 34 | 30.5 |
| 1/1 4/1 | ss | 0.69 | 0.29 | 5.2 | 215 | 46.6 | 516 | 54.3 | 213 | 46.6 |
| 1/1 4/1 | tt | 1.20 | 0.05 | 14.4 | 41 | 32.2 | 64 | 36.2 | 42 | 32.5 |
| 1/1 4/1 | ff | 1.32 | 0.07 | 25.1 | 11 | 21.1 | 32 | 30.1 | 11 | 21.1 |
| 1/1 4/1, cascodes ×4 | ss | 0.60 | 0.35 | 5.3 | 575 | 55.2 | 804 | 58.1 | 584 | 55.3 |
| 1/1 4/1, cascodes ×4 | tt | 0.65 | 0.43 | 13.4 | 158 | 44.0 | 324 | 50.2 | 163 | 44.2 |
| 1/1 4/1, cascodes ×4 | ff | 0.68 | 0.00 | 23.6 | 32 | 30.2 | 67 | 36.6 | 32 | 30.2 |
| 2/2 8/2, cascodes ×4 | ss | 0.59 | 0.35 | 6.7 | 630 | 56.0 | 1037 | 60.3 | 666 | 56.5 |
| 2/2 8/2, cascodes ×4 | tt | 0.62 | 0.44 | 15.1 | 139 | 42.9 | 273 | 48.7 | 142 | 43.0 |
| 2/2 8/2, cascodes ×4 | ff | 1.32 | 0.11 | 27.3 | 29 | 29.3 | 54 | 34.6 | 29 | 29.4 |

Best gain at each level with its own bias, any current:

| Size N, P (W/L µm) | Corner | Low (V/V) | VCOM (V/V) | High (V/V) |
| --- | --- | ---: | ---: | ---: |
| 1/1 8/1 | ss | 559 | 923 | 613 |
| 1/1 8/1 | tt | 436 | 462 | 430 |
| 1/1 8/1 | ff | 178 | 169 | 132 |
| 0.5/1 4/1 | ss | 649 | 1000 | 662 |
| 0.5/1 4/1 | tt | 510 | 525 | 470 |
| 0.5/1 4/1 | ff | 188 | 176 | 136 |
| 2/1 16/1 | ss | 539 | 870 | 607 |
| 2/1 16/1 | tt | 411 | 442 | 417 |
| 2/1 16/1 | ff | 175 | 166 | 131 |
| 1/1 8/1, cascodes ×4 | ss | 559 | 1160 | 925 |
| 1/1 8/1, cascodes ×4 | tt | 473 | 713 | 529 |
| 1/1 8/1, cascodes ×4 | ff | 245 | 238 | 203 |
| 0.5/0.5 4/0.5 | ss | 332 | 682 | 431 |
| 0.5/0.5 4/0.5 | tt | 269 | 283 | 266 |
| 0.5/0.5 4/0.5 | ff | 112 | 107 | 86 |
| 1/0.5 8/0.5 | ss | 295 | 637 | 393 |
| 1/0.5 8/0.5 | tt | 236 | 256 | 258 |
| 1/0.5 8/0.5 | ff | 107 | 103 | 83 |
| 2/2 16/2 | ss | 834 | 1254 | 919 |
| 2/2 16/2 | tt | 481 | 467 | 391 |
| 2/2 16/2 | ff | 273 | 258 | 202 |
| 1/1 4/1 | ss | 558 | 865 | 602 |
| 1/1 4/1 | tt | 352 | 349 | 298 |
| 1/1 4/1 | ff | 185 | 172 | 132 |
| 1/1 4/1, cascodes ×4 | ss | 587 | 1031 | 654 |
| 1/1 4/1, cascodes ×4 | tt | 416 | 717 | 413 |
| 1/1 4/1, cascodes ×4 | ff | 222 | 245 | 172 |
| 2/2 8/2, cascodes ×4 | ss | 843 | 1505 | 923 |
| 2/2 8/2, cascodes ×4 | tt | 631 | 1052 | 616 |
| 2/2 8/2, cascodes ×4 | ff | 287 | 298 | 212 |

Vds and Vds − Vdsat in mV for the base size 1/1 8/1:

| Corner | Level | P1 Vds | P1 margin | P2 Vds | P2 margin | N2 Vds | N2 margin | N1 Vds | N1 margin |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ss | low | 230 | 74 | 510 | 355 | 189 | -12 | 151 | -53 |
| ss | VCOM | 227 | 71 | 313 | 156 | 381 | 186 | 159 | -44 |
| ss | high | 219 | 62 | 121 | -41 | 575 | 384 | 165 | -38 |
| tt | low | 341 | 116 | 459 | 229 | 96 | -382 | 304 | 2 |
| tt | VCOM | 333 | 106 | 267 | 31 | 155 | -215 | 445 | 146 |
| tt | high | 283 | 55 | 117 | -156 | 283 | -32 | 517 | 219 |
| ff | low | 503 | 209 | 357 | 45 | 163 | -481 | 297 | -154 |
| ff | VCOM | 455 | 152 | 205 | -143 | 233 | -309 | 427 | -14 |
| ff | high | 337 | 29 | 123 | -318 | 341 | -129 | 519 | 83 |

Vds and Vds − Vdsat in mV for 2/2 8/2 with cascodes ×4, the best size at ss:

| Corner | Level | P1 Vds | P1 margin | P2 Vds | P2 margin | N2 Vds | N2 margin | N1 Vds | N1 margin |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ss | low | 210 | 21 | 530 | 401 | 139 | 5 | 201 | 9 |
| ss | VCOM | 209 | 20 | 331 | 202 | 332 | 202 | 208 | 16 |
| ss | high | 207 | 17 | 133 | 3 | 527 | 399 | 213 | 21 |
| tt | low | 234 | -35 | 566 | 397 | 176 | 2 | 224 | -53 |
| tt | VCOM | 233 | -37 | 367 | 198 | 370 | 199 | 230 | -46 |
| tt | high | 230 | -41 | 170 | -1 | 565 | 397 | 235 | -40 |
| ff | low | 624 | 260 | 236 | 3 | 36 | -532 | 424 | 30 |
| ff | VCOM | 561 | 194 | 99 | -179 | 53 | -371 | 607 | 216 |
| ff | high | 408 | 37 | 52 | -343 | 94 | -209 | 766 | 378 |

## SKY130 results

Gain at the chosen bias:

| Size N, P (W/L µm) | Corner | VBN (V) | VBP (V) | I (µA) | Low (V/V) | Low (dB) | VCOM (V/V) | VCOM (dB) | High (V/V) | High (dB) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 4/1 12/1 | ss | 0.90 | 0.12 | 0.5 | 17043 | 84.6 | 23167 | 87.3 | 17323 | 84.8 |
| 4/1 12/1 | tt | 1.05 | 0.18 | 6.1 | 11900 | 81.5 | 19875 | 86.0 | 12028 | 81.6 |
| 4/1 12/1 | ff | 1.18 | 0.28 | 25.1 | 1534 | 63.7 | 4255 | 72.6 | 1620 | 64.2 |
| 2/1 12/1 | ss | 0.92 | 0.12 | 0.4 | 13434 | 82.6 | 20174 | 86.1 | 14471 | 83.2 |
| 2/1 12/1 | tt | 1.07 | 0.15 | 4.2 | 6719 | 76.5 | 13415 | 82.6 | 7325 | 77.3 |
| 2/1 12/1 | ff | 1.23 | 0.34 | 17.1 | 519 | 54.3 | 2086 | 66.4 | 2233 | 67.0 |

Best gain at each level with its own bias, any current:

| Size N, P (W/L µm) | Corner | Low (V/V) | VCOM (V/V) | High (V/V) |
| --- | --- | ---: | ---: | ---: |
| 4/1 12/1 | ss | 17067 | 26096 | 27177 |
| 4/1 12/1 | tt | 11959 | 23374 | 21622 |
| 4/1 12/1 | ff | 1538 | 6090 | 2657 |
| 2/1 12/1 | ss | 13454 | 23075 | 25886 |
| 2/1 12/1 | tt | 6719 | 16501 | 19780 |
| 2/1 12/1 | ff | 559 | 3192 | 3990 |

Vds and Vds − Vdsat in mV for 4/1 12/1:

| Corner | Level | P1 Vds | P1 margin | P2 Vds | P2 margin | N2 Vds | N2 margin | N1 Vds | N1 margin |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ss | low | 382 | 328 | 728 | 673 | 261 | 210 | 249 | 200 |
| ss | VCOM | 381 | 327 | 429 | 373 | 559 | 509 | 251 | 202 |
| ss | high | 379 | 326 | 131 | 74 | 857 | 807 | 253 | 204 |
| tt | low | 408 | 285 | 791 | 664 | 300 | 187 | 300 | 189 |
| tt | VCOM | 407 | 284 | 492 | 364 | 598 | 486 | 302 | 191 |
| tt | high | 405 | 282 | 194 | 65 | 896 | 786 | 303 | 193 |
| ff | low | 404 | 155 | 869 | 613 | 344 | 112 | 329 | 102 |
| ff | VCOM | 403 | 153 | 571 | 313 | 640 | 411 | 333 | 107 |
| ff | high | 397 | 148 | 276 | 14 | 938 | 711 | 336 | 109 |

## Verdict

The claim holds for SG13G2 at ss, but it understates the problem. At ss the base size gives 115 V/V at the low end and 214 V/V at the high end, far below 2000. The lack of headroom is visible in the margins: at 0.34 V the NMOS pair is out of saturation (N2 by 12 mV, N1 by 53 mV), and at the high end the cascode PMOS is out by 41 mV.

Headroom is not the only cause, though. The gain is below 2000 at VCOM too (333 V/V for the base size at ss), and no SG13G2 size reaches 2000 at any level or corner, even with its own bias at any current. The highest figure anywhere is 1505 V/V (2/2 8/2 with cascodes ×4, ss, VCOM), and the best span-end figure is 925 V/V (1/1 8/1 with cascodes ×4, ss, high end). With one bias per corner, the best size at ss (2/2 8/2 with cascodes ×4) keeps 630 and 666 V/V at the span ends, and the best at tt and ff (1/1 4/1 with cascodes ×4) keeps 158 and 32 V/V at its weaker end.

The worst corner is ff, not ss. At ff the trip point puts 0.45 to 0.59 V of overdrive (Vgs − Vth) on the input NMOS, so the input device alone needs most of the 0.46 V left below the low end. The weaker span end of every size is then between 7 and 32 V/V.

On SKY130 with L = 1 µm the same probe keeps well above 2000 at ss and tt (4/1 12/1 gives at least 17043 V/V at ss and 11900 V/V at tt). At ff it also falls short at the span ends, with 1534 and 1620 V/V for 4/1 12/1 (1538 V/V is the upper bound at the low end). Note also that the SKY130 core runs in weak inversion at ss, with only 0.5 µA, which will matter for settling.
