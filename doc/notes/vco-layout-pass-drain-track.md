# VCO layout: pass drain on the top track

Seen: with the pass device's drain moved to the top track of each array channel, so that no other
stub crossed it, its extracted wiring rose from 177 to 249 fF, 137 fF of it to vdd.

Cause: the 134 pass fingers' drain stubs then ran the whole height of the channel over the nwell. The
crossings of other stubs that the move avoided cost far less.

Fix: the pass drain takes the first track, beside the fingers, with a free track above it.
