# Ring: the starve drain node jumps the ramp at each switch

Seen: with drain switches and the starve devices idle between ramps, each ramp began with a step of
0.25 to 0.3 V (of 1.62 V) at tt, 1.62 V, -40 C, and f*vdd/I_osc fell 15 % there against 1.8 V, 27 C
(benches/ring.py --point, schematic, 20 ps cap).
Cause: an idle starve device pulls its drain to its rail. When the switch closes, that node is
shared with the ramp node until it reaches the switch's operating point (a threshold below the
gate), so the step follows the thresholds, not vdd.
Fix: each starve device is steered rather than stopped. While the ramp switch is open a matched
dump switch carries the current (the PMOS's to vss, the NMOS's from vdd), driven from the previous
cell's trip node, so the drain already sits where the ramp will need it. The price is about
1.5 I_osc of supply current a cell.
