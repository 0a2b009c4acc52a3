# V-to-I: a pass drain preset to vdd gave a false I_vi at enable

Seen: with the pass drain pulled to vdd in power-down (so that the zero-cancelling capacitor on it
starts charged), I_vi in the pump start deck rose to 16.5 uA at tt about 15 ns after vco_on while
the pass gate was still at 1.77 V, held for about 10 ns and then fell, and the OTA stopped slewing
the pass gate until it fell. I_vi reached 1 % later than with the drain at vss.

Cause: the charge stored on the pass drain flowed through the cascode into R_vi as soon as the
cascode's gate came down, and the loop read it as pass current.

Fix: the cascode gate is held at vdd in power-down instead of vss, so the stored charge cannot
reach R_vi until the cascode gate comes down, and the pass drain is preset a diode below vdd
rather than to vdd (vco-vi-start-drawn-loads.md).

This fix belongs to the pass-drain preset on branch vistart (commit 716a2e8), which is not in the
macro's cells (vco-vi-start-drawn-loads.md).
