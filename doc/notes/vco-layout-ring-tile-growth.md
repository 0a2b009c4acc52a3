# VCO layout: a grown ring track shorted to osc_p

Seen: LVS found osc_p, ring0 and ring4 merged into one net of the layout.

Cause: to give every node the same wiring, the shorter ring tracks are grown. ring4's track was grown
to the left, into the reference cell, where the drain column of xnpref rises on met2 to the osc_p rail
through the ring tracks' heights.

Fix: in the 4 um cells ring4 is grown to the left and ends about 1.4 um short of that column, and the
tile script checks every track against xnpref's drain column as well as against the other tracks on
its height. Growing ring4 to the right instead ran it beside ring3, its own stage's input, for 4 um
(0.67 fF between them against 0.45 fF).
