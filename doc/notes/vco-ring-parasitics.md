# VCO: ring period set by parasitics

Seen: the period did not follow the node capacitors.
Cause: stage switches at L=0.5 put about 8 fF of gate load on each node, as much as the MIM.
Fix: switches at L=0.15; the MIM is now about 2/3 of each node's capacitance. Since the drawn ring
tile the MIM is 3 fF beside 4.2 to 5.3 fF of wiring a node (doc/notes/vco-layout-ring-load.md).
