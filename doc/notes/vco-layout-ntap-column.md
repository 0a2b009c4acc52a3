# VCO layout: ntap column in the nmos stubs' way

Seen: after the pmos stubs moved to met3, Magic DRC still gave 31 met1 spacing errors, all beside the
columns that tie each nwell's tap strip to its net's track in the shared channel.

Cause: such a column runs from the tap strip above the pmos row down into the shared channel, but it
took room only in the pmos row, so nmos stubs could rise into the channel beside it.

Fix: a tap column takes room in both rows, as a column through both rows does.
