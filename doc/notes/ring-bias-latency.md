# Steered-ramp ring: its bias nodes add most of a bit to the loop latency

Seen: with the steered-ramp delay cell (cells/vco.spice at commit 9415a5e) the VCO alone held
f*vdd/I_osc within -4.0 to +3.8 % over supply and temperature at tt, ss and ff (doc/ring-ratio.md
of commit 883563d), and the trim bench at ss_hot gave residue +0.04 % and drift -5.78 % (ss,
1.62 V, -40 C). In the whole macro, though, the acquisition at tt (`signoff sim` acquire, schematic)
made 2 errors at -3000 ppm and locked only at 232 UI (152 UI at +3000 ppm), where the first-cut
ring locks at 21 to 23 UI. A scratch run of the same deck showed the frequency within 1 % from
0.4 us on, C_lf steady at 0.794 V, and the recovered clock's phase swinging between 0.47 and 0.76 UI
in a cycle of about 24 bits.
Cause: the starve copies are L = 2 um (for the ratio's supply term, doc/notes/ring-starve-length.md),
so osc_n and osc_p each carry about 1 pF of gate plus 128 fF of decoupling on diodes of about
0.3 mS. The two poles add about 8 ns, most of a bit, to the delay from an edge sample to the change
of frequency, and the late swing of the bang-bang loop grows with it (vitaclock design review, R4).
The cell also needs a finer step for a converged frequency (0.149 % moved at 50 ps at tt) and its
trim run at ff_hot passed 30 minutes.
Fix: the first-cut ring is back in cells/vco.spice, so the main function holds at typical. The
next cell must keep its bias nodes light (fewer, narrower L = 2 fingers, or a sense whose ramp
current does not come through large mirrors), and its qualification includes the acquisition at tt
beside the ring-ratio table.
