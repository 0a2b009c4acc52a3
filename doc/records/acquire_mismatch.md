# Acquisition at tt over mismatch samples

Written by `make acquire_mismatch` (benches/acquire_mismatch.py) from the cells and layouts of commit 6a6b749; the VCO and the pump extracted by Magic (every finger a device), the other blocks schematic; tt, 1.8 V, 27 C, +3000 ppm, the kit's mismatch section with `.option seed` 1 to 10. Each sample searches its own trim code at the macro's step setting and runs the acquire bench's acquisition: errors over bits 160 to 240, lock as the first bit from which every bit to 240 is right, residual as the mean frequency error of rclk over bits 150 to 170.

| sample | code | errors | lock (UI) | residual (%) | power (mW) | minutes (one core) |
|---|---|---|---|---|---|---|
| seed01 | 32 | 0 | 12 | -0.257 | 0.4946 | 45.1 |
| seed02 | 32 | 0 | 11 | -0.233 | 0.5160 | 44.9 |
| seed03 | 30 | 0 | 12 | +0.559 | 0.5123 | 45.2 |
| seed04 | 28 | 0 | 12 | -0.546 | 0.5147 | 44.7 |
| seed05 | 30 | 0 | 13 | +0.116 | 0.5097 | 45.2 |
| seed06 | 33 | 0 | 12 | +0.316 | 0.5258 | 44.8 |
| seed07 | 28 | 0 | 12 | -0.628 | 0.5171 | 44.8 |
| seed08 | 26 | 0 | 10 | +0.932 | 0.5185 | 45.3 |
| seed09 | 32 | 0 | 16 | -1.023 | 0.5128 | 45.0 |
| seed10 | 34 | 0 | 13 | -1.347 | 0.5163 | 45.3 |

10 of 10 samples ran; lock at 10 to 16 UI.

Result: met (0 errors in every sample asked).
