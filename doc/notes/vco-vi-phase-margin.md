# V-to-I: phase margin 20-30 degrees in the first cut

Seen: the Tian-probe loop gain of the V-to-I showed 20-30 degrees of margin.
Cause: the pass device (W=80, L=2) loaded R_vi's top with its drain and about 130 fF of Cgd, and the
OTA's mirror poles sat at 100-300 MHz.
Fix: a low-Vt cascode between the pass drain and R_vi (gate on the OTA's bias), unit L from 2 to 1,
OTA mirrors at L=0.5, a smaller pair and less Gm: 66.6-73.7 degrees at the five corners. Cost: the
unity-gain frequency is 21-33 MHz at tt, under the plan's 50 MHz (open).

Later: the unity-gain frequency is at least 50 MHz at every corner (doc/notes/vco-vi-pass-zero.md).
