# Pump units under mismatch

Schematic, `make cp_match` (tools/records.py, cp_deck): the VCO at the mid code and the pump with
rx_on, up and dn high, so both sources feed vctrl, which a bench source sets from 0.55 to 1.10 V.
iota is sunk by a 10 uA bench source. I_up is the drain current of the VCO's up stack, I_dn that
of the pump's down source, from an operating point at each vctrl. The kit's mismatch section of
each corner's process with seeds 1 to 30. The error is (I_up - I_dn) over their mean;
the budget is |mean| + 3 sigma within 10 % at every vctrl.
The down mirror is in the cell as drawn, two 0.75/6 um fingers a side, each a device of its
own with its own mismatch draw (LVS of the drawn pump matches the cell); extraction adds
capacitance only, which does not move these operating points.

| corner | vctrl V | I_up mean uA | mean error % | sigma % | abs(mean) + 3 sigma % |
|---|---|---|---|---|---|
| tt | 0.55 | 1.238 | +0.30 | 2.46 | 7.68 |
| tt | 0.60 | 1.344 | +0.17 | 2.39 | 7.33 |
| tt | 0.65 | 1.449 | +0.05 | 2.32 | 7.01 |
| tt | 0.70 | 1.555 | -0.06 | 2.26 | 6.84 |
| tt | 0.75 | 1.660 | -0.16 | 2.20 | 6.78 |
| tt | 0.80 | 1.765 | -0.25 | 2.15 | 6.71 |
| tt | 0.85 | 1.870 | -0.32 | 2.10 | 6.64 |
| tt | 0.90 | 1.975 | -0.38 | 2.06 | 6.56 |
| tt | 0.95 | 2.080 | -0.42 | 2.02 | 6.48 |
| tt | 1.00 | 2.184 | -0.46 | 1.98 | 6.39 |
| tt | 1.05 | 2.288 | -0.49 | 1.94 | 6.32 |
| tt | 1.10 | 2.392 | -0.52 | 1.91 | 6.25 |
| ss_cold | 0.55 | 1.105 | +0.16 | 2.92 | 8.93 |
| ss_cold | 0.60 | 1.201 | +0.04 | 2.83 | 8.55 |
| ss_cold | 0.65 | 1.297 | -0.03 | 2.75 | 8.29 |
| ss_cold | 0.70 | 1.393 | -0.06 | 2.68 | 8.11 |
| ss_cold | 0.75 | 1.489 | -0.07 | 2.62 | 7.92 |
| ss_cold | 0.80 | 1.585 | -0.07 | 2.56 | 7.74 |
| ss_cold | 0.85 | 1.681 | -0.06 | 2.50 | 7.56 |
| ss_cold | 0.90 | 1.777 | -0.06 | 2.45 | 7.39 |
| ss_cold | 0.95 | 1.873 | -0.05 | 2.39 | 7.24 |
| ss_cold | 1.00 | 1.969 | -0.06 | 2.35 | 7.10 |
| ss_cold | 1.05 | 2.065 | -0.07 | 2.30 | 6.98 |
| ss_cold | 1.10 | 2.161 | -0.11 | 2.26 | 6.89 |
| ff_hot | 0.55 | 1.404 | +0.23 | 2.19 | 6.78 |
| ff_hot | 0.60 | 1.524 | +0.11 | 2.12 | 6.47 |
| ff_hot | 0.65 | 1.642 | +0.00 | 2.06 | 6.18 |
| ff_hot | 0.70 | 1.761 | -0.10 | 2.01 | 6.12 |
| ff_hot | 0.75 | 1.879 | -0.20 | 1.96 | 6.06 |
| ff_hot | 0.80 | 1.997 | -0.29 | 1.91 | 6.02 |
| ff_hot | 0.85 | 2.114 | -0.38 | 1.87 | 5.98 |
| ff_hot | 0.90 | 2.232 | -0.47 | 1.83 | 5.95 |
| ff_hot | 0.95 | 2.349 | -0.55 | 1.79 | 5.92 |
| ff_hot | 1.00 | 2.466 | -0.64 | 1.75 | 5.90 |
| ff_hot | 1.05 | 2.583 | -0.71 | 1.72 | 5.87 |
| ff_hot | 1.10 | 2.700 | -0.78 | 1.69 | 5.84 |

| corner | worst abs(mean) + 3 sigma % | at vctrl V |
|---|---|---|
| tt | 7.68 | 0.55 |
| ss_cold | 8.93 | 0.55 |
| ff_hot | 6.78 | 0.55 |

Result: met.
