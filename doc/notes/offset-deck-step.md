# Offset deck: single wrong decisions at the simulator's own step

Seen: at ss, 1.62 V, -40 C with low resistors and capacitors (`make crossed`), the offset deck gave
12.0 mV for the data sampler with no mismatch, where its up and down thresholds should agree near
zero. The data sampler's q fell for one cycle with +23.8 mV on the line (+88 mV at the receiver's
output) and again at +20.6 mV, and rose for one cycle at -25.8 mV; the first such fall set the down
threshold. The edge sampler made no such decision.
Cause: the deck ran `.tran 1n 2.1u`, so the simulator took steps of up to 1 ns between the clock's
edges, and the StrongARM's regeneration at that corner was resolved wrongly now and then. With the
step capped at 0.2 ns (and at 0.1 ns) the same deck switched at +0.26 and -0.31 mV and made no wrong
decision (scratch runs of the deck, nominal, same corner).
Fix: the offset deck caps the step at 0.2 ns. Rerun with it, the data sampler's offset with no
mismatch is -0.011 mV at that corner, and within 0.02 mV at ss_cold, ff at 85 C and 1.62 V, and ff
with high passives; three mismatch samples at tt gave the same figures as before to 0.001 mV
(`signoff sim` offset, schematic). A run takes about 49 s in place of 20 s.
