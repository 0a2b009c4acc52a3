# V-to-I: a stronger pull-up or a clamp on C_x's far plate alone

Seen: a shorter fold-collapse pull-up (xpbup 3/0.15 um in place of 3/0.5 um) gave 112.6 ns at tt,
an NMOS clamp from C_x's far plate to vss keyed by the boost gate gave 112.1 ns, and both together
116.2 ns, against 129.5 ns (pump start deck, enable case, tt, schematic with the wire loads of commit
782550a, scratch runs).

Cause: neither removes the charge that the pass device must first put on the pass drain and C_x
(about 1.2 V of swing on some 0.7 pF) before any current reaches R_vi. Until then the loop reads
no current and keeps driving the pass gate down.

Fix: the pass drain is preset in power-down (vco-vi-start-drawn-loads.md).

This fix belongs to the pass-drain preset on branch vistart (commit 716a2e8), which is not in the
macro's cells (vco-vi-start-drawn-loads.md).
