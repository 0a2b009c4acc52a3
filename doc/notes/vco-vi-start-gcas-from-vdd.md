# V-to-I: the cascode gate came down late from vdd on the extracted VCO

Seen: with the pass drain preset and the cascode gate held at vdd in power-down, I_vi reached 1 %
70.9 to 103.6 ns after vco_on on the schematic with estimated wire loads, but 95.9 to 153.5 ns on
the extracted VCO, with a peak of 36.7 uA at tt (pump start deck, enable case, scratch runs). On the
extracted VCO the cascode gate rose about 0.15 V above vdd at enable and stayed there for about
20 ns at ff_cold, while the pass drain charged to 2.2 V behind the closed cascode and then ran into
R_vi.

Cause: only xncb's 10 uA pulls the cascode gate down, against the kick of the fold nodes and the
pass drain through the cascodes' gate capacitance. The schematic's lumped wire loads did not show
it.

Fix: xnstcb, keyed by the boost gate st, pulls the cascode gate down while the boost runs, and
the boost sink is cut from 4:1 to 3:1 (vco-vi-start-boost-extracted.md). I_vi then reaches 1 %
67.5 to 98.4 ns after vco_on (extracted).

This fix belongs to the pass-drain preset on branch vistart (commit 716a2e8), which is not in the
macro's cells (vco-vi-start-drawn-loads.md).
