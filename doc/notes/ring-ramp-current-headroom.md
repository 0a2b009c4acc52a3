# Ring: a larger ramp current widens the supply term

Seen: with the copies at 2 and 2.5 I_osc (and the ramp capacitor grown to keep about 100 MHz) the
ratio moved -4.3 % at tt, 1.62 V, -40 C and +2.4 % at 1.98 V, -40 C, where 1.25 I_osc gave -0.2 %
and +1.8 % (benches/ring.py --point, schematic, 20 ps cap).
Cause: the copies, cascodes and switches run with less headroom at the larger current, so at
1.62 V the ramp current sags before the trip. In a probe of cell 0 at 2 I_osc the PMOS ramp
current was 1.82 I_osc early in the ramp and 1.77 I_osc near the trip, and the copy drains sat
0.15 V (PMOS) and 0.18 V (NMOS) from their rails.
Fix: the copies stay at 1.25 I_osc and the ramp capacitor at 3 fF.
