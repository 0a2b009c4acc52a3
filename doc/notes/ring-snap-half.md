# Ring: half-size snap devices speed the ring by 17 %

Seen: with the snap followers at half size (0.75 and 1.5 um) the VCO alone at tt, 1.8 V, 27 C ran at
118.8 MHz in place of 101.9 MHz (benches/ring.py --point, schematic, 50 ps cap, bypass off). With the
1/2 um output inverter and no snap devices it ran at 153 MHz.
Cause: not settled. A frequency that rises as the snap weakens points to ramp nodes that no longer
reach the rails before the next ramp, so each ramp covers less than vdd. The snaps' floating enable
nodes, which the ramp charges through the snap device, are a second candidate.
Fix: the snap followers keep the attempt-2 sizes (1.5 and 3 um).
