# Ring: steering the starve current costs twice the ring's budget

Seen: the steered-ramp cell with short cascoded starve copies (L = 0.5 um, 1.25 I_osc a copy)
drew 219 uA for the ring and clocks at tt, 1.8 V, 27 C, against about 100 uA for the first-cut
ring (benches/ring.py --point, schematic, 20 ps cap).
Cause: each cell's charge and discharge copies conduct all the time, into the ramp node or into a
dump switch, so the ring carries ten copies of 1.25 I_osc (about 140 uA at tt) whatever the phase.
The dump was there to keep an idle copy's drain from collapsing to its rail
(ring-drain-charge-sharing.md).
Fix: the dump switches are gone. A cascode now sits between each copy and its ramp switch, so an
idle copy's drain stays within a few tenths of a volt of its working point, and the charge that the
collapsed cascode drain shares with the ramp node is a small, mostly vdd-proportional share. The
ring and clocks came to about 155 uA, most of it the trip inverters' crowbar on the slow ramp.
