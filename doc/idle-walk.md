# Control voltage walk on an enabled idle line

Written by `make idle_walk` (benches/idle_walk.py) from the cells and layouts of commit 7eeaf46; the VCO and the pump extracted by Magic (fingers merged in the nominal run, every finger a device under mismatch), the other blocks schematic; tt, 1.8 V, 27 C, at the macro's step cap (0.1n, device bypass off). Each sample searches its own trim code, locks from the field condition on a burst of 100 preamble bits and 2 8b/10b bytes (errors counted over bits 80 to 130), then idles at 0 V differential with en high for 1.5 us. The rate is the least-squares slope of the voltage on C_lf from 0.2 us into the idle to its end. Mismatch samples use the kit's mismatch switch (MC_MM_SWITCH) with `.option seed` 1 to 10.

| sample | code | lock errors | C_lf at idle start (V) | walk (mV/us) | minutes (one core) |
|---|---|---|---|---|---|
| nominal | 32 | 0 | 0.7920 | -5.16 | 11.9 |
| s01 | 31 | 0 | 0.8057 | -0.27 | 21.4 |
| s02 | 33 | 0 | 0.7762 | +0.00 | 21.2 |
| s03 | 27 | 0 | 0.8424 | -0.06 | 22.4 |
| s04 | 36 | 0 | 0.7580 | +0.00 | 24.4 |
| s05 | 34 | 0 | 0.7963 | +0.00 | 28.4 |
| s06 | 37 | 0 | 0.7974 | +0.00 | 28.4 |
| s07 | 31 | 0 | 0.7661 | +0.00 | 28.5 |
| s08 | 33 | 0 | 0.8217 | +0.00 | 29.5 |
| s09 | 26 | 0 | 0.8370 | +0.00 | 30.1 |
| s10 | 30 | 0 | 0.7961 | +0.00 | 29.9 |

Mismatch samples: 10 run, walk -0.27 to +0.00 mV/us, mean -0.03 mV/us, largest magnitude -0.27 mV/us.
