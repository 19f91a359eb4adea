# Size of the SG13G2 transmission gate

The SG13G2 transmission gate is the cell of the SKY130 one: two fingers of sg13_lv_nmos and sg13_lv_pmos, half-size dummies on B, the NMOS in an isolbox on NBODY and the PMOS in its n-well on PBODY. The switch bench (benches/switch.sp) holds NBODY at VCOM − 0.2 V and PBODY at VCOM + 0.2 V and sweeps B over VCOM ± 0.2 V in 10 mV steps, 41 levels. `run.py` runs it on the schematic of each size below at ss (1.08 V, 0 °C) for the on-resistance and at ff (1.32 V, 85 °C) for the leakage out of a held B. The MOS models of the corner are loaded as signoff loads them, with the kit's .spiceinit.

The results of the last run are in `results.txt`:

| wn, wp (um) | L (um) | dummies | Ron max at ss | leak max at ff |
|---|---:|---|---|---|
| 4, 6 | 0.13 | B | 2.22 kΩ, +20 mV | 157.8 pA, −200 mV |
| 3, 4.5 | 0.13 | B | 3.14 kΩ, +10 mV | 115.1 pA, −200 mV |
| 2, 3 | 0.13 | B | 5.13 kΩ, +10 mV | 72.9 pA, −200 mV |
| 1, 1.5 | 0.13 | B | 11.87 kΩ, 0 mV | 34.2 pA, +200 mV |
| 2, 3 | 0.2 | B | 2.68 kΩ, +60 mV | 160.6 pA, −200 mV |
| 2, 3 | 0.3 | B | 2.44 kΩ, +100 mV | 280.3 pA, −200 mV |
| 2, 3 | 0.5 | B | 2.91 kΩ, +140 mV | 486.2 pA, −200 mV |
| 4, 6 | 0.5 | B | 1.42 kΩ, +150 mV | 932.4 pA, −200 mV |
| 2, 3 | 0.13 | none | 5.13 kΩ, +10 mV | 29.2 pA, −200 mV |

No dead band opens near VCOM, which is 0.54 V at ss. At L = 0.13 um the on-resistance peaks within 20 mV of VCOM, and the peak moves up only at longer gates, which conduct better here (2.68 kΩ at 0.2 um against 5.13 kΩ at 0.13 um for the same widths).

The leakage grows with the gate area, with W and with L, and not with the junctions alone. The dummies, which are on while the gate holds, carry more than half of it (72.9 pA with them, 29.2 pA without at 2 and 3 um). So a held node of the SG13G2 gate cannot reach the 10 pA that the SKY130 cell keeps: the smallest gate that stays under 10 kΩ at ss already leaks about 35 pA. We took wn = 2 um and wp = 3 um at L = 0.13 um, which keeps twice the margin on the on-resistance at 72.9 pA. The droop of the held charge on SG13G2 is to be judged with the integrator.

Run with `.venv/sg13g2/bin/python studies/switch_sg13g2/run.py` from the project's root, with PDK_ROOT set.
