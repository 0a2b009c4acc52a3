# Charge pump: a 3.4 um2 down mirror missed the match budget

Seen: with the down mirror at W=0.84 L=4, `make cp_match` (30 samples, schematic) gave a worst
|mean| + 3 sigma of 10.1 % at tt and 11.8 % at ss_cold, both at vctrl 0.55 V, against 10 %.
Sigma was 3.1 % at tt and 3.7 % at ss_cold there.

Cause: the mirror's part was larger than its area suggested. With the NMOS pair made 64 um2 (a
scratch run of the same deck at tt), sigma fell to 1.5 %, so the 0.5/2 um stacks on the pass gate
give about 1.5 % and the mirror gave about 2.7 %. The kit's NMOS mismatch also grows at narrow
widths (its factor 0.035*7/w + 0.965 is 1.26 at w = 0.84).

Fix: W=1.5 L=6 (9 um2): 6.76 % at tt, 7.96 % at ss_cold and 5.82 % at ff_hot (`make cp_match`).
