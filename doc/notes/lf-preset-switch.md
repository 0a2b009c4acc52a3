# Loop filter: preset path too resistive at ss_cold

Seen: the preset path from C_lf to vmid measured 1.13 kOhm at ss_cold (budget: about 1 kOhm, so
that C_lf settles in 16 VCO cycles).
Cause: the preset NMOS (W=20) has only about 0.9 V of gate drive at 1.62 V with vmid near 0.7 V.
Fix: NMOS W=40: 0.96 kOhm at ss_cold, 0.84 kOhm at tt. Off leakage is unchanged, since the NMOS sits
at Vgs = -V(ctop) when off.
