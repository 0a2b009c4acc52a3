# VCO layout: pass drain tracks moved to met3

Seen: with the pass device's drain track in each array row moved from met2 to met3 (stacked via1 and
via2 at each of the 134 stubs), the extracted pass drain rose from 186.4 to 193.6 fF, and the
V-to-I's worst phase margin at each of the five corners moved from 32.1 to 41.4 deg to 32.5 to
42.3 deg (`signoff run signoff/vco.toml` on a scratch layout).

Cause: most of the pass drain's wiring is the 134 stubs and the drain contacts beside the vdd source
contacts and the pgate strip, over the vdd nwell, not coupling between neighbouring met2 tracks.
The wider met3 track and the stacked via pads added more than the track's layer change saved.

Fix: none. The met2 track of least width is kept, and the change is not in the layout.
