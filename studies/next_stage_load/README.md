# Next-stage load on the integrator output

We model the first integrator with ideal parts to see what a real next stage does to the charge held on C2. The switches are ngspice `sw` elements (Ron = 100 Ω, Roff = 1 TΩ) on the usual phases: P1 and P2 are 490 ns wide at 1 MHz with 5 ns gaps, and P1D and P2D fall 5 ns after P1 and P2. C1 = C2 = 1 pF and C3 = 3 pF. The amplifier is a VCVS with a gain of 2000 behind a 37.5 MΩ output resistance. With the 1.6 pF seen at Y in P2 for the 1 pF load (load, C2 in series with C1, 0.1 pF at N), this gives a closed-loop time constant of 60 ns. Every plate node has 1 fF to ground so that no node floats.

C2 is preloaded so that VOUT = VCOM + 300 mV (VCOM = 0.9 V), and VIN = VCOM, so no new charge enters. Three loads are compared:

- (a) a plain 1 pF to ground, as on the plan's bench.
- (b) the next stage's C1 on the same CLK. It samples Y in P1 (A' to Y on P1D, B' to VCOM on P1) and is emptied in P2 (A' to VCOM on P2D, B' to a virtual ground modelled as VCOM on P2).
- (c) the same next stage on the inverted CLK, so it samples Y in P2 and is emptied in P1.

## Running

```
python3 studies/next_stage_load/run.py > studies/next_stage_load/results.txt
```

The runner needs only Python 3 and ngspice (we used ngspice-45). It runs `integrator.sp` once per load with P2 = 490 ns, and once more with the first P2 stretched to 5 µs to obtain the fully settled value of that cycle. The run takes about 10 seconds. Every figure below is copied from `results.txt`, which this command wrote.

## Results

VOUT − VCOM in mV at the end of each P2:

| Load | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 4 | Cycle 5 |
| --- | ---: | ---: | ---: | ---: | ---: |
| (a) 1 pF | 299.694 | 299.460 | 299.228 | 298.995 | 298.763 |
| (b) next stage, same CLK | 149.849 | 74.885 | 37.423 | 18.702 | 9.346 |
| (c) next stage, inverted CLK | 299.637 | 299.451 | 299.267 | 299.083 | 298.899 |

First P2 of each run. The dip is the drop of Y from its value just before P2 to its lowest point in the first 50 ns, measured from 1 ns after the switch edge. The settled value comes from the 5 µs run, and the time constant from the settling error 100 ns and 200 ns into P2.

| Load | Dip (mV) | Dip / 20 mV | τ (ns) | Settled (mV) | Residue at sampling (µV) | Residue / 20 mV |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| (a) 1 pF | 18.37 | 0.92 | 60.1 | 299.696 | −1.83 | −0.009 % |
| (b) next stage, same CLK | 23.60 | 1.18 | 19.6 | 149.848 | +1.81 | +0.009 % |
| (c) next stage, inverted CLK | 201.75 | 10.09 | 60.4 | 299.695 | −58.36 | −0.292 % |

In every case VOUT also droops by about 0.2 mV per cycle. This is the finite gain of 2000: at the end of P2 the summing node sits about 150 µV below VCOM, and the charge this leaves on C1 is dropped in the next P1. It is the same with and without a next stage and is not part of the question here.

## Verdict

The claim for the same CLK holds. In P1 the empty C1' shares the charge of C2 while X is held at VCOM, so VOUT halves every cycle (300 mV becomes 149.8 mV, then 74.9 mV and so on). A next stage must therefore sample in the other phase.

With the inverted CLK the charge survives, as claimed, and the dip at the start of P2 is 202 mV, close to the 0.2 V claimed. The residue is smaller than claimed. P2 gives 489.5 ns of settling before the sampling edge, which is 8.1 time constants of 60.4 ns rather than 7, so 58 µV (0.29 % of a 20 mV step) is left instead of 0.18 mV. Note that the dip scales with the output level (VOUT − VCOM), not with the step, so the residue grows towards the span ends. For comparison, a 20 mV step settling over the same 8.1 time constants would leave about 6 µV (computed from the measured τ, not simulated).
