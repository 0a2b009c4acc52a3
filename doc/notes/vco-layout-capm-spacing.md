# VCO layout: MIM capacitors too close to unrelated met3

Seen: Magic DRC reported capm.11 (MiM cap spacing to unrelated metal3) twice while the ring and the
V-to-I were redrawn: once between two ring capacitors placed 4.5 um apart under the compact ring,
and once between C_x and the via stack that takes R_x's far end up to met4.

Cause: capm.11 wants more room to foreign met3 than the plain met3 spacing, and the 4.5 um pitch or
a 0.7 um gap from the via stack's met3 pad to C_x's top plate did not leave it.

Fix: the ring capacitors are at least 5 um apart and the via stack sits 1.5 um beyond C_x's
generated outline. Both pass Magic and KLayout DRC. In the ring tile the capacitors are 1 um wide and
4 um apart, which leaves 1.34 um from each plate to the next one's, and each node's via stack stands
1.36 um above its capacitor.
