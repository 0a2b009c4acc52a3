# The ring's simulated frequency depends on the time-step cap

Seen: the VCO alone at code 33, tt, 1.8 V, 27 C, mid-range, over 1.05 us (edges 5 to 95):
99.52 MHz with a 50 ps step cap, 99.08 MHz at 100 ps, 97.56 MHz at 0.3 ns, 97.02 MHz at 1 ns.
Cause: ngspice's trapezoidal integration loses a little of each edge at coarse steps, and the
error accumulates over the ring's period; it shrinks about linearly with the cap, so the figure at
100 ps is about 0.9 % under the converged value.
Fix: the trim search and the free-running figures (residue, drift) use a 100 ps cap, stated in
tools/macro.py; the whole-macro transients use 0.2 ns (0.3 ns dropped bits in the kit flops,
doc/notes/step-cap-retiming.md), where the loop takes up the further shift (about 1 %) as a
frequency offset inside its 7 % pull-in. A converged search (20 ps or less) is
a recorded run still to make.
