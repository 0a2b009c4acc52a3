# VCO: clock duty 31 % at tt, 1.62 V, -40 C

Seen: with the new delay cell, clk and clkb duty were 31.4 % and 67.8 % at tt, 1.62 V, -40 C while
the cell output feeding the buffers (ring2_out) was at 49.2 % (benches/ring.py --point, schematic).
Cause: the clkb side's always-on pass gate and the weak cross-coupled pair that aligned it with the
clk side fought the first buffer, whose regular-Vt PMOS is weak at 1.62 V and -40 C.
Fix: two plain inverter chains from ring2_out, two inversions to clk and three to clkb. The skew
between clk and clkb is one small inverter.
