# Ring: a regular-Vt trip inverter is slow at 1.62 V, -40 C

Seen: with regular-Vt devices in the trip inverter, f*vdd/I_osc at tt, 1.62 V, -40 C was 13 to 16 %
under its 1.8 V, 27 C value while 1.62 V, 85 C was within 4 % (benches/ring.py --point, schematic,
20 ps cap).
Cause: at 1.62 V and -40 C the two thresholds take most of the supply, so near its trip point the
inverter has about 0.15 V of overdrive and answers the 1 V/ns ramp slowly. That delay is fixed
time added to each transition, and it grows where the overdrive shrinks.
Fix: the trip inverter is built of lvt devices (the PMOS at its least length of 0.35 um). The same
point came to -0.6 %.
