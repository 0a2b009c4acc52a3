# Ring: snap devices driven from the trip node

Seen: with snap devices driven from the trip node (one inversion of feedback in place of two), the
ratio's temperature term changed sign (85 C faster than -40 C by 1 to 2.5 %), but the ring slowed
from about 100 to 75 MHz at tt and the supply term grew to 4.9 % between 1.62 and 1.98 V at
-40 C. Adding small trip-driven snaps (0.5 and 1 um) beside the output-driven ones nulled the
temperature term (within 0.4 %) but left 4.5 % between 1.62 and 1.98 V (benches/ring.py --point,
schematic, tt, 20 ps cap).
Cause: a trip-driven snap turns on when the trip node has moved a threshold from its rail, so its
help depends on the thresholds and falls at low supply. The enable nodes behind it are dragged
along with the ramp and load it.
Fix: not taken. The cell keeps output-driven snaps only.
