# Ring: sharp output edges keep the frequency from converging at 50 ps

Seen: with the attempt-2 output inverter (1/2 um) and the small trip inverter, the VCO alone at tt,
1.8 V, 27 C (benches/ring.py --point, schematic, bypass off) ran at 102.004 MHz with a 50 ps cap and
101.747 MHz at 25 ps, a change of 0.25 % against the 0.1 % allowed.

| output inverter (um) | f at 50 ps (MHz) | f at 25 ps (MHz) | change (%) |
|---|---|---|---|
| 1/2 | 102.004 | 101.747 | +0.25 |
| 0.5/1 | 101.874 | 101.728 | +0.14 |
| 0.42/0.84 | 101.312 | 101.244 | +0.067 |

Cause: likely the output edge, on which the next cell's ramp starts. It drives the next cell's
switches and enables and its own snap gates, and with the 1/2 um inverter it is over within about
one 50 ps step. The change shrinks as the edge is slowed, while the frequency at 25 ps barely moves.
Fix: output inverters of 0.42/0.84 um.
