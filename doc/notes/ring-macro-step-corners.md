# Ring, attempt 3: the period still wanders at the macro's step at ss, -40 C and ff, 85 C

Seen: at the macro's 0.1 ns cap with bypass on, the attempt-3 cell held its period at tt, 1.8 V,
27 C (standard deviation 7.0 ps) but not at the corners (the ring bench's deck, code 32, schematic,
20 periods from 60 ns):

| corner | cell | f (MHz) | period, standard deviation (ps) | I_osc a period, standard deviation (%) | osc_n a period, peak to peak (mV) |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | attempt 3 | 69.62 | 1,199 | 0.52 | 1.5 |
| ss, 1.62 V, -40 C | first cut | 64.75 | 9.2 | 0.029 | 0.07 |
| ff, 1.98 V, 85 C | attempt 3 | 129.64 | 171 | 3.36 | 22.4 |

With the reference diodes' cascodes taken out (osc_n and osc_p plain diodes), ss, 1.62 V, -40 C came
to 13.0 ps, while ff, 1.98 V, 85 C stayed at 261 ps with I_osc moving 4.9 % a period. At ff, 85 C
the first cut gave 17.5 ps (I_osc 0.042 %), and none of these changes to the attempt-3 cell brought
the period's standard deviation under 150 ps there: 50 fF of MIM on osc_n (152 ps), the NMOS copies
on a gate node of their own fed through a PMOS copy (161 ps), and ideal 5 uA and 2.5 uA sources in
place of the feeds from iota and nb (190 ps, a scratch check of the path through the bias cell).
With bypass off at the same 0.1 ns cap the attempt-3 cell gave 4.5 ps at ss, 1.62 V, -40 C and
24.3 ps at ff, 1.98 V, 85 C, with I_osc within 0.007 % a period, so device bypass carries the
wander.
Cause: not settled. At ff, 85 C osc_n moves from period to period as it did in attempt 2
(ring-cascode-bias-wander.md), though the cascode gates no longer hang on it, and neither the
NMOS copies' gates nor the feeds from the bias cell carry it alone. At ss, -40 C the reference
cascodes take part.
Fix: open. The acquisition at ss_cold was not run on this cell.
