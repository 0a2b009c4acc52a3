# Charge pump: up/down match too poor with the first mirror size

Seen: with NMOS mirrors of W=2/L=4 (8 um2), 20 seeded mismatch samples at tt gave a sigma of
(up - down)/mean of 4.1 % and a mean of -2 %: about 14 % at 3 sigma against the +-10 % budget.
Cause: too little gate area in the mirrors.
Fix: NMOS W=3/L=6 and PMOS W=8/L=8: sigma 2.3 %, mean -2.3 % (20 samples, tt). Still open: the
systematic part at ss_cold reaches -4.5 %, so the worst combination is near 10 %; a larger mirror
or a cascode is the lever.

Later: the pump units moved into the VCO's arrays and the down mirror is W=1.5 L=6; worst |mean| + 3 sigma is 6.8 to 8.0 % (doc/records/cp_match.md).
