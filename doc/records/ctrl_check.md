# ctrl check

Written by `make ctrl_check` (benches/ctrl_check.py) from the cells of commit c19bade. Schematic; ctrl holds 222 MOS. ctrl alone drives copies of the switch gates that its outputs reach in the other cells and the top's wire loads, its pins come through kit buffers, and clk is a 100 MHz bench clock held high while clamp is high, as the clamped VCO holds it. Each corner runs the 64 trim codes as operating points, a mode sequence at a 0.1 ns step cap (trim code 42), and 100 us of power-down at a 20 ns cap, device bypass off.

The sequence raises en at 60 ns with warm 0, lowers it at 400 ns and raises it again at 700 ns with warm 1, pulses rst_n low from 900 to 920 ns with en high, lowers en at 1200 ns, holds test high from 1300 to 1500 ns and raises en at 1700 ns. A preset window counts the clock's falling edges from its start (en rising, or rst_n falling) to preset's fall through half the supply. The clamp margin is taken between 90 % crossings: from vco_on up to clamp down as run rises, from clamp up to vco_on down as run falls. A level is clean within 10 % of a rail. The slowest edge is the longest 10 to 90 % transition of the ten mode outputs over the sequence, against 1.5 ns. The power-down current is ctrl's mean supply current 600 to 690 ns and 1600 to 1690 ns, against 0.1 uA.

| check | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim codes decoded right (of 64) | 64 | 64 | 64 |
| largest distance of a switch line from its rail (mV) | 0.0 | 0.0 | 0.0 |
| preset window, enable with warm 0 (falling edges) | 16 | 16 | 16 |
| preset window, rst_n pulse with en high (falling edges) | 16 | 16 | 16 |
| preset window, enable after test (falling edges) | 16 | 16 | 16 |
| least clamp margin as run rises (ns) | 1.60 | 2.46 | 1.35 |
| least clamp margin as run falls (ns) | 1.54 | 3.62 | 0.88 |
| preset at most, enable with warm 1 (V) | 0.000 | 0.000 | 0.000 |
| warm as expected (of 6 times) | 6 | 6 | 6 |
| output levels wrong in FIRST, RUN, OFF, TEST | 0 | 0 | 0 |
| slowest output edge, 10 to 90 % (ns) | 0.76 (preset) | 1.15 (preset) | 0.68 (preset) |
| supply current in power-down (nA) | 0.56 | 0.55 | 2.09 |
| warm after 100 us of power-down (V) | 1.800 | 1.620 | 1.980 |
| preset at most after that enable (V) | 0.000 | 0.000 | 0.000 |

Result: met.
