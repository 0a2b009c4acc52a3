# VCO layout: pmos and nmos stubs meeting in the shared channel

Seen: with the pmos row above and the nmos row below one channel of source and drain tracks, Magic DRC
gave 221 met1 spacing errors in that channel.

Cause: the pmos stubs came down and the nmos stubs came up to their tracks on met1, at x positions that
the two rows choose independently, so a stub from above and one from below could pass within 0.14 um
of each other wherever their y ranges overlapped.

Fix: the pmos sources and drains go down on met1 only to a via1 and via2 pair above the channel, then
cross the channel on met3 to a via2 on their track. The nmos stubs and the columns stay on met1.
