# VCO: the trim range and the LSB cannot both reach their bounds

Seen: the plan asks for at least -38 % to +38 % about the mid code with an LSB of at most 1.2 % of the
mid-code current. A 6-bit DAC has 63 steps, and 63 steps of 1.2 % span 75.6 %, short of the 76 % that
+-38 % needs. Both bounds hold together only with an LSB of at least 76/63 = 1.206 %.

Cause: the two bounds were set separately (the range for the slow process, the LSB for the trim
residue), and their product is 0.4 points over what six bits give.

Fix: the LSB keeps its bound, because the residue budget rests on it, and the shortfall goes to the
lower end, which the fast process uses and which needs less range in ratio than the upper end. The
mid code is 31 and the mid-code current is 84 fingers of 0.5/2 um on the pass gate, so the LSB (one
finger) is 1/84 = 1.19 %. The base is 84 - 31 = 53 fingers, so code 0 gives 53/84 of the mid-code
current (-36.9 %) and code 63 gives 116/84 (+38.1 %). The pass device is 134 fingers, so the mid-code
current is 84/134 of I_vi, 11.0 uA at vctrl 0.80 V.

Measured on the schematic at tt, 1.8 V, 27 C (scratch operating point of the VCO and ctrl, vctrl 0.80 V,
iota sunk by a 10 uA bench source, no mismatch): I_vi 17.66 uA, I_osc 7.059 / 11.181 / 11.314 /
15.433 uA at codes 0 / 31 / 32 / 63, that is -36.9 %, +1.19 % and +38.0 % about code 31. The DAC
fingers sit at about 1.0 V of drain-source voltage against the pass device's 0.3 V, so I_osc at code
31 is 0.633 of I_vi rather than 84/134 = 0.627.

The same circuit in the trim search's deck (tools/macro.py, vco_alone_deck, with ctrl's decode, the
first-cut ring, a 100 ps step cap, tt, 1.8 V, 27 C) ran at 62.22 / 98.56 / 99.71 / 135.27 MHz at
codes 0 / 31 / 32 / 63; at a 50 ps cap code 31 ran at 98.94 MHz.
