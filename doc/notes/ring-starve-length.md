# Ring: starve current grows with vdd at L = 1 um

Seen: with 1 um starve devices, f*vdd/I_osc at tt, 1.98 V, -40 C was 5.4 % above its 1.8 V, 27 C
value and 1.62 V, 85 C 3.3 % below (benches/ring.py --point, schematic, 20 ps cap).
Cause: the starve devices' drains swing with vdd while the reference diodes sit at their Vgs, and
at L = 1 um channel-length modulation lets the ramp current rise with vdd.
Fix: starve devices and reference diodes at L = 2 um with the same finger width. The supply term
at -40 C fell from 5.3 % to 0.3 % over 1.62 to 1.98 V.
