# VCO layout: met2 slivers at the reference diodes' drain jogs

Seen: three Magic met2.1 (width) errors of 0.07 by 0.07 um at the ring tile's reference diodes.

Cause: each diode's drain column jogs aside on met2 to a via onto its gate rail. The jog ended at the
centre of the vertical wire, and the vertical wire started at the centre of the jog, which left a
step half a wire wide at the corner.

Fix: the jog runs across the full width of the vertical wire, and the vertical wire starts at the
jog's far edge (ring_drain_to_gate in layout/vco.tcl).
