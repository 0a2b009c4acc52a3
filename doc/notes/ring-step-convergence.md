# Ring: the cascoded cell does not converge at the trim search's step

Seen: the VCO alone at tt, 1.8 V, 27 C ran at 102.86 MHz with a 50 ps cap, 102.53 MHz at 25 ps
and 102.50 MHz at 20 ps (bypass off, benches/ring.py --point, schematic): 0.32 % on halving the
trim search's cap, against 0.1 %. Smaller snap devices (0.5 and 1 um) left 0.28 %, and
`.options trtol=1` left 0.43 % (102.99 against 102.55 MHz).
Cause: not settled. The change falls as the square of the cap (0.03 % from 25 to 20 ps), which
points to a fast node integrated coarsely rather than a missed event. The likely ones are the
cascodes' sources and drains, which settle in a few tens of picoseconds each time a ramp switch
opens or closes; the first-cut ring has no such nodes and converged (0.013 %).
After the headroom changes (commit b197a51) `make ring` read +0.390 % at tt, +0.223 % at ss and
+0.290 % at ff on halving 50 ps, and +0.014 to +0.020 % on halving its own 20 ps.
Fix: open. The ring table shows the halving of the 50 ps cap beside its own 20 ps one. Until a
cell converges at 50 ps, the trim search would need a 25 ps cap, which doubles its time.
