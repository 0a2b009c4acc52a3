# VCO layout: met3 notch between two via2 pads

Seen: 400 Magic met3 spacing errors once the channel tracks were packed, at pmos stubs whose track
is the channel's top one.

Cause: the stub from the via pair above the channel down to the top track is only 0.6 um long, and
at 0.3 um wide it left a notch 0.24 um long between the two 0.36 um via2 pads, under the 0.3 um met3
spacing.

Fix: the met3 stub is drawn as wide as the pads (0.36 um), which still leaves 0.38 um between the
stubs of one 0.15 um device.
