# Charge pump layout: gate lengths of 1 and 3 um halved to nothing

Seen: the load pair (L=1) and the tail (L=3) were drawn too close to their neighbours: diffusion,
local interconnect and contact spacing errors between xmp_fl1 and xmp_fl2, and wires placed inside
the gate contact bar.

Cause: Tcl divides integers as integers, so `$l / 2` gave 0 for L=1 and 1 for L=3 where the row's
spacing and the wire offsets needed 0.5 and 1.5 um.

Fix: the script converts W and L to doubles before any geometry is computed from them.
