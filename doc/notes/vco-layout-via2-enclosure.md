# VCO layout: via2 without enough met2 around it

Seen: 676 Magic DRC errors, "Metal2 overlap of via2", at every via2 of the pmos stubs.

Cause: the via2 sat on a 0.3 um met2 track or jog, which gives 0.01 um of met2 beyond Magic's 0.28 um
via2 in one direction; the rule wants 0.045 um more in at least one direction.

Fix: each via2 gets its own met2 pad of 0.37 um square.
