# V-to-I: a pass drain preset to vdd leaked into R_vi in power-down

Seen: with the pass drain pulled to vdd in power-down and the cascode gate held at vdd (so that the
cascode is off), I_vi in the pump start deck's power-down state was 3.7 uA at ff_hot, 0.10 uA at
ss_hot and 49 nA at tt (schematic with the wire loads of commit 782550a, scratch runs). The start
itself gained little: 109.2 ns at tt and 109.6 ns at ff_hot.

Cause: the lvt cascode (24/0.35 um) with its gate and source both at vdd conducts its subthreshold
current at zero gate voltage, and R_vi carries it to vss.

Fix: the pass drain is preset through a PMOS diode (xppre), which leaves it a threshold below vdd,
so the cascode is reverse biased. I_vi in power-down is then 1.0 nA at ff_hot and under 0.1 nA at
the other corners (extracted VCO).

This fix belongs to the pass-drain preset on branch vistart (commit 716a2e8), which is not in the
macro's cells (vco-vi-start-drawn-loads.md).
