# Step convergence of the macro

Written by `make step_convergence` (benches/step_convergence.py) from the cells and layouts of commit 8dfdb83; the VCO (fingers merged) and the pump extracted by Magic, the other blocks schematic; device bypass off; +3000 ppm, no mismatch. Each run searches its own trim code at its cap and runs the acquire bench's acquisition there: errors over bits 160 to 240, lock as the first bit from which every bit to 240 is right, residual as the mean frequency error of rclk over bits 150 to 170. The ring's move is the frequency at the searched code with the cap halved, against the same window at the macro's cap (0.1n).

| corner | cap | code | f at the code (MHz) | ring, cap halved (%) | errors | lock (UI) | residual (%) | minutes (one core) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1n | 32 | 100.424 | +0.057 | 0 | 11 | +0.064 | 13.7 |
| tt | 50p | 32 | 100.481 |  | 0 | 11 | -0.492 | 18.8 |
| ff_cold | 0.1n | 14 | 100.030 | +0.055 | 0 | 10 | -0.479 | 19.8 |
| ff_cold | 50p | 14 | 100.084 |  | 0 | 10 | +0.245 | 21.8 |

- tt: ring +0.057 % with the cap halved (under), errors 0 and 0, lock 11 and 11 UI (the same)
- ff_cold: ring +0.055 % with the cap halved (under), errors 0 and 0, lock 10 and 10 UI (the same)

Result: the macro's cap of 0.1n converges.
