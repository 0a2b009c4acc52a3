# VCO layout: clampb rail against the osc_p rail

Seen: Magic DRC gave met1.2 spacing errors along the ring tile's pmos starves once they were stacked.

Cause: the clampb rail was placed 1.87 um above the pmos switches' centre, 0.075 um under the gate
rail (osc_p) of the pmos starves, where 1.77 um had been meant.

Fix: the rail is at 1.77 um, 0.175 um from osc_p and 0.22 um from the switches' grown gate contacts.
