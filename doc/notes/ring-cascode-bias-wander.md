# Ring: the period wanders through a cascode bias fed from osc_n

Seen: the attempt-2 cell (commit 355ed23), placed in the present VCO, ran the VCO alone at tt,
1.8 V, 27 C, code 32 (the ring bench's deck, schematic, 20 periods from 60 ns) with a period
standard deviation of 279 ps (1,304 ps peak to peak) at the macro's 0.1 ns cap with bypass on.
I_osc, averaged over each period, varied by 3.3 % and followed the period (correlation -0.98), and
osc_n moved by 15 mV. With bypass off at the same cap I_osc held within 0.002 %. Taking out the
copies' cascodes, the snap devices, or both, or moving the NMOS copies to a gate node of their own
left the period's standard deviation at 150 to 270 ps.
Cause: vcn and vcp were fed from osc_n (one finger of nref into the vcp diode, and the vcn diode from
a mirror of vcp), and the reference cascodes on their gates carry osc_n and osc_p. The cells kick
both gates at every edge, so with bypass on the few-microampere diodes and the trim loop answered
late and I_osc drifted from period to period. Which device's bypass carries the error was not
isolated.
Fix: the cascode gates take the bias cell's current (5 uA from a half copy of the iota diode into
the vcn diode, 2.5 uA from a quarter copy of nb out of the vcp diode), so that nothing in the trim
loop depends on them. The same deck then gave 8.5 ps (37 ps peak to peak) and 0.05 % on I_osc at
tt. At ss, -40 C and ff, 85 C the wander remains (ring-macro-step-corners.md).
Output inverters at L = 0.3 um, for slower edges, made it 21.9 ps, so they stay at 0.15 um.
