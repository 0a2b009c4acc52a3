# Pump units under mismatch

Schematic, `make cp_match` (tools/records.py, cp_deck): the VCO at the mid code and the pump with
rx_on, up and dn high, so both sources feed vctrl, which a bench source sets from 0.55 to 1.10 V.
iota is sunk by a 10 uA bench source. I_up is the drain current of the VCO's up stack, I_dn that
of the pump's down source, from an operating point at each vctrl. The kit's mismatch section of
each corner's process with seeds 1 to 30. The error is (I_up - I_dn) over their mean;
the budget is |mean| + 3 sigma within 10 % at every vctrl.

| corner | vctrl V | I_up mean uA | mean error % | sigma % | abs(mean) + 3 sigma % |
|---|---|---|---|---|---|
| tt | 0.55 | 1.244 | +0.26 | 2.17 | 6.76 |
| tt | 0.60 | 1.349 | +0.12 | 2.10 | 6.43 |
| tt | 0.65 | 1.454 | -0.00 | 2.05 | 6.14 |
| tt | 0.70 | 1.558 | -0.11 | 1.99 | 6.09 |
| tt | 0.75 | 1.662 | -0.21 | 1.94 | 6.05 |
| tt | 0.80 | 1.766 | -0.30 | 1.90 | 6.00 |
| tt | 0.85 | 1.870 | -0.37 | 1.86 | 5.95 |
| tt | 0.90 | 1.974 | -0.43 | 1.82 | 5.90 |
| tt | 0.95 | 2.078 | -0.47 | 1.79 | 5.84 |
| tt | 1.00 | 2.181 | -0.50 | 1.76 | 5.77 |
| tt | 1.05 | 2.284 | -0.53 | 1.72 | 5.69 |
| tt | 1.10 | 2.388 | -0.56 | 1.69 | 5.63 |
| ss_cold | 0.55 | 1.120 | +0.12 | 2.61 | 7.96 |
| ss_cold | 0.60 | 1.216 | +0.01 | 2.54 | 7.62 |
| ss_cold | 0.65 | 1.312 | -0.07 | 2.48 | 7.49 |
| ss_cold | 0.70 | 1.407 | -0.10 | 2.41 | 7.34 |
| ss_cold | 0.75 | 1.503 | -0.10 | 2.35 | 7.17 |
| ss_cold | 0.80 | 1.598 | -0.10 | 2.30 | 7.00 |
| ss_cold | 0.85 | 1.693 | -0.09 | 2.25 | 6.84 |
| ss_cold | 0.90 | 1.787 | -0.09 | 2.20 | 6.70 |
| ss_cold | 0.95 | 1.881 | -0.09 | 2.16 | 6.56 |
| ss_cold | 1.00 | 1.976 | -0.09 | 2.12 | 6.44 |
| ss_cold | 1.05 | 2.070 | -0.11 | 2.08 | 6.34 |
| ss_cold | 1.10 | 2.164 | -0.15 | 2.04 | 6.27 |
| ff_hot | 0.55 | 1.400 | +0.18 | 1.88 | 5.82 |
| ff_hot | 0.60 | 1.517 | +0.07 | 1.82 | 5.54 |
| ff_hot | 0.65 | 1.633 | -0.04 | 1.77 | 5.36 |
| ff_hot | 0.70 | 1.749 | -0.13 | 1.73 | 5.32 |
| ff_hot | 0.75 | 1.865 | -0.23 | 1.69 | 5.29 |
| ff_hot | 0.80 | 1.981 | -0.32 | 1.65 | 5.26 |
| ff_hot | 0.85 | 2.097 | -0.41 | 1.61 | 5.24 |
| ff_hot | 0.90 | 2.212 | -0.50 | 1.58 | 5.23 |
| ff_hot | 0.95 | 2.327 | -0.58 | 1.54 | 5.22 |
| ff_hot | 1.00 | 2.442 | -0.66 | 1.52 | 5.21 |
| ff_hot | 1.05 | 2.557 | -0.73 | 1.49 | 5.20 |
| ff_hot | 1.10 | 2.672 | -0.80 | 1.46 | 5.19 |

| corner | worst abs(mean) + 3 sigma % | at vctrl V |
|---|---|---|
| tt | 6.76 | 0.55 |
| ss_cold | 7.96 | 0.55 |
| ff_hot | 5.82 | 0.55 |

Result: met.
