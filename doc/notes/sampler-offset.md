# Sampler: offset above its budget

Seen: sigma of the sampler's own offset 11.5 mV (20 seeded samples, tt) against the plan's 8 mV.
Cause: a small input pair (2.5/0.4), so the latch devices dominated at the high input common mode.
Fix: input pair 4/0.5, latch pair 3/0.3: 7.89 mV. Clock-to-q at ss_cold rose from 0.81 to 0.86 ns.
