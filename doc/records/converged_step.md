# Acquisition at the converged step

Written by `make converged_step` (benches/converged_step.py) from the cells of commit 1833de0; schematic, tt, 1.8 V, 27 C, +3000 ppm, no mismatch. Each setting searches its own trim code on the VCO alone and then runs the acquire bench's acquisition (benches/acquire.py) at that setting: errors over bits 160 to 240, lock as the first bit from which every bit to 240 is right, residual as the mean frequency error of rclk over bits 150 to 170.

| setting | code | f at the code (MHz) | errors | lock (UI) | residual (%) | power (mW) | minutes (one core) |
|---|---|---|---|---|---|---|---|
| macro (cap 0.1n, bypass on) | 35 | 100.014 | 0 | 8 | +0.084 | 0.5040 | 17.3 |
| converged (cap 50p, bypass off) | 35 | 99.898 | 0 | 5 | +0.767 | 0.5025 | 32.7 |

Macro setting less converged setting: code +0, frequency at the code +0.116 %, lock +3 UI, residual -0.683 points, power +0.0015 mW.
