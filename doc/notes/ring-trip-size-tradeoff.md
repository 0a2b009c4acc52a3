# Ring: the trip inverter's size trades the cold, low-supply corner against the hot, high-supply one

Seen: with the steered cell, f*vdd/I_osc still moves 3 to 5 % from its 1.8 V, 27 C value. With a
0.84/1.68 um trip inverter the worst points were ss, 1.62 V, -40 C (-5.2 %) and ff, 1.98 V, -40 C
(+3.2 %); doubling it brought ss, 1.62 V, -40 C to -2.1 % but took tt, 1.98 V, 85 C from -2.8 to
-3.9 % (benches/ring.py --point, schematic, 20 ps cap).
Cause: two terms pull apart. The delay from the ramp's trip to the cell output (about 100 to 200 ps
a transition) grows where the overdrive is least (ss, 1.62 V, -40 C), and a larger trip inverter
shortens it. But the trip inverter's gate charge over a swing is about Cox*W*L*(vdd - Vt), not
proportional to vdd, and it grows as the thresholds fall at 85 C, so a larger gate share slows the
hot corners.
Fix: not found yet. The cell keeps a 1.26/2.52 um trip inverter as the balance. A trip detector
whose delay is a small fraction of a transition without a large gate on the ramp node (a
regenerative differential sense of two complementary ramps) is the next candidate.
