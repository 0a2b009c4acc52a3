# VCO layout: ring nodes loaded by their own tracks

Seen: the first extraction gave 55 to 68 fF of wiring on each ring node, against the 5.8 fF ring
capacitor and the 1 fF estimate in the schematic, several times the charge that sets the ring's
frequency.

Cause: each ring node had tracks in three channels (sources and drains, pmos gates, nmos gates), and
they were long. The cells were placed in ring order, so ring4 ran back over the whole ring; the clamps
and the clock buffers were placed after the ring; the column joining a node's channels was placed at
the end of the group; and the range kept for the unit arrays' drain columns fell inside the ring. The
tracks were then all drawn as long as the longest.

Fix: the cells are placed in the order 0 4 1 3 2, so that no node spans more than two cells; each cell
carries the clamp on its output and the first clock buffer on its input beside its switches; each net
gets a single column, placed where it first needs one; the arrays' columns moved to the left; the
tracks are packed (left-edge) and made equal in total length rather than each as long as the longest.
Extracted in a scratch run of `signoff run --only pex`, the wiring capacitance on each node (the sum
of its Cw elements) is now 14.3 to 16.7 fF. Equal track lengths do not give equal coupling, which
leaves that 8 % spread; and the nodes still carry two to three times the ring capacitor, where the
schematic estimates 1 fF.
