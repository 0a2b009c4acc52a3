# Ring, attempt 2: the acquisition at typical locks late

Seen: with the attempt-2 cell (cells/vco.spice at commit 355ed23) the acquisition at tt
(`signoff sim` acquire, schematic) searched code 27 (99.94 MHz at the macro's step) and made
1 error at -3000 ppm with lock at 176 UI, and 0 errors with lock at 158 UI at +3000 ppm; the
residual error at 150 to 170 UI was +0.43 and -0.51 %. The first-cut ring locks at 15 to 23 UI.
Power was 0.52 mW.
Cause: not settled. Two candidates remain. The cascode gates vcn and vcp follow I_osc through
50 fF each on diodes of a few tens of microsiemens, so a change of the DAC's current reaches the
copies partly through a pole of a few nanoseconds by way of the copies' output conductance. And
the cell's frequency is not converged at coarse steps (0.39 % on halving 50 ps, ring-step-convergence.md),
so at the macro's 0.2 ns cap with bypass on its period may wander from cycle to cycle and look like
jitter to the bang-bang loop. Scratch runs of the ring bench's VCO-alone deck at tt, 1.8 V, 27 C,
code 32 (schematic, 20 periods from 60 ns) support the second:

| cell | cap, bypass | f (MHz) | period, standard deviation (ps) | period, peak to peak (ps) |
|---|---|---|---|---|
| attempt 2 | 0.2 ns, on | 103.85 | 82.4 | 259.9 |
| first cut | 0.2 ns, on | 99.53 | 38.9 | 196.1 |
| attempt 2 | 50 ps, off | 98.76 | 2.65 | 5.4 |
| first cut | 50 ps, off | 100.10 | 0.01 | 0.0 |

At the macro's step the attempt-2 cell reads 5 % fast and its period wanders twice as far as the
first cut's.
Fix: the first-cut ring is back in cells/vco.spice. A next cell would take vcn and vcp from a
current that does not follow the trim (the bias cell's), and must converge at 50 ps before the
acquisition is run.
