# V-to-I: 170-230 ns to settle after vco_on (open)

Seen: after vco_on rises, I_vi settles to 1 % in 172 ns (ff_hot), 196 ns (tt), 234 ns (ss_cold),
against the wake budget of 5 bits (50 ns) for bias and OTA.
Cause: the OTA slews the pass gate (about 1.3 pF of pass, DAC and icp_ref gates) down from vdd with
about 2 uA.
Tried: a kick transistor from a sensor on R_vi's top (half on at ss_cold, 29 mV error, overshoot to
1.5 V); a comparator of R_vi's top against vctrl (overshoot to 1.8 V, stuck at ss_cold, vctrl 1.1 V).
Fix: not yet; a current-limited kick or parking the pass gate near its operating point without a
mid-rail node are the levers.
