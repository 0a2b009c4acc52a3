# Ring: the trip inverter's gate charge widens the supply term

Seen: with the cascode gates on the bias cell's current and the attempt-2 trip inverter (lvt,
2.52/0.35 and 1.26/0.15 um) on a 4.4 fF MIM capacitor, f*vdd/I_osc at tt (benches/ring.py --point,
schematic, 20 ps cap) was +1.45 % at 1.62 V, -40 C, +2.49 % at 1.62 V, 85 C, -2.54 % at 1.98 V,
-40 C and -2.92 % at 1.98 V, 85 C, against 1.8 V, 27 C: 4 to 5 % between the supplies.
Cause: the trip inverter's gate (0.9 um2 of PMOS at L = 0.35 um) holds about as much charge as the
MIM capacitor, and its charge over a swing goes as vdd - Vt, not vdd, so the ramp needs relatively
more charge at 1.98 V.
Fix: the trip inverter at half the width (1.26/0.35 and 0.63/0.15 um) and the MIM capacitor at
6.2 fF. The same points came to -1.38, +2.50, -2.22 and -0.97 % (with the attempt-2 output
inverter; the final cell's are in ring-attempt-3.md). The smaller trip inverter is slower
at -40 C, so 1.62 V, -40 C and 1.62 V, 85 C now lie 3.9 % apart (ring-trip-size-tradeoff.md).
