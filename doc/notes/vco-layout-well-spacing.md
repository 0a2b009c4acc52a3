# VCO layout: nwells of different bulk too close

Seen: one Magic DRC error, nwell spacing 1.05 um, between the vdd well of the OTA's current sources and
the tail well of its input pair.

Cause: the wells were 1.4 um apart as painted, but the generator's own nwell around a 2 um wide pmos
finger reaches below the painted well, and the two pieces came closer than the 1.27 um rule.

Fix: the painted well reaches 0.6 um below the widest device and wells of different bulk are 2 um
apart.
