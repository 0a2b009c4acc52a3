# VCO layout: a ring capacitor placed on another

Seen: Magic printed "Can't place a cell on an exact copy of itself" and the layout had four ring
capacitors.

Cause: the capacitors were placed in the order of their nodes' columns, and a copy placed before the
first generated one landed at the origin where that one still sat.

Fix: the first capacitor placed is the generated one, moved at once; copies follow.
