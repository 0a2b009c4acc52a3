# V-to-I: C_x moved from the pass drain to R_vi's top

Seen: with C_x's bottom plate on rvi_top in place of the pass drain, the V-to-I stability deck gave
-55 to +18 deg over R_x of 4 to 13 um and C_x of 4 to 10 um squares at the five corners (scratch
runs, schematic with the drawn loads).

Cause: on rvi_top the network's current bypasses the pass device, whose response above the
dominant pole is an integrator. Below 1/(R_x*C_x) the injected current is a differentiated copy of
the OTA's signal, 180 degrees from the integrated main path, so the two cancel near the crossover.

Fix: none; C_x stays on the pass drain.
