# VCO: no model bin for 0.42 um PMOS fingers at L=1

Seen: "could not find a valid modelname" for a PMOS with w/nf = 0.42 at l=1.
Cause: the kit has no bin for that finger width at that length.
Fix: 0.5 um fingers. Ratioed devices also keep one finger width, since one W=16 finger carried 18 times
less current per um than 32 fingers of 0.5 um (narrow-width effect).
