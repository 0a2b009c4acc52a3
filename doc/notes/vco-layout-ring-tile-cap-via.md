# VCO layout: ring capacitor's bottom-plate via against a source via

Seen: with the ring capacitors at 1 by 1 um, Magic gave 64 met2.2 errors and KLayout 8 m2.2 errors
in the ring tile.

Cause: each capacitor's bottom plate reaches the vss rail through a via2 onto the next cell's nmos
source column, placed 0.15 um above the plate's lower edge. With the shorter plate that via's met2
pad came 0.075 um from the via1 pad of the upper nmos starve on the same column.

Fix: the bottom-plate via is placed at a fixed height, 0.6 um above the upper starve's centre, which
is inside the plate for every length from 1 um.
