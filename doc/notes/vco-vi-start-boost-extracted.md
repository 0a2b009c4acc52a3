# V-to-I: the 4:1 boost overshot on the extracted VCO

Seen: on the extracted VCO the pass gate slews faster than on the schematic with estimated wire
loads, and with the 4:1 boost it fell to 0.65 V against 0.78 V at tt before the boost stopped.
I_vi then peaked at about twice its final value (pump start deck, enable case, scratch runs).

Cause: the replica node rp is pulled about 0.3 V below vss by the pass gate's fall through the
replica's gate-drain capacitance and its wiring, so it rises late and the boost is released late.
A smaller replica sink (xnsm L from 3 to 6 um) changed nothing.

Fix: the boost sink xnboost is 1.5 um (3:1). At 2:1 the start was slower at ss_cold and ss_hot
(124.6 and 109.6 ns, extracted).

This fix belongs to the pass-drain preset on branch vistart (commit 716a2e8), which is not in the
macro's cells (vco-vi-start-drawn-loads.md).
