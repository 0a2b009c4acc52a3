# Charge pump layout: metal slivers at the minimum switches

Seen: Magic DRC gave 16 met1.1 (width) and 30 met1.6 (area) errors at the 0.15 um switches and
the follower pair.

Cause: the met1 wire from a source or drain has to pass beside the gate contact bar with 0.14 um
to spare, so at L=0.15 it overlaps the generator's contact strip by only 0.045 um and left a notch;
the upper gate contact bar, which is not wired (gates are taken from the lower bar), is 0.29 by
0.23 um, under the 0.083 um2 least area of met1.

Fix: the strip is widened in met1 out to the wire over the device's width, and the upper gate bar
is grown upwards by 0.36 um.
