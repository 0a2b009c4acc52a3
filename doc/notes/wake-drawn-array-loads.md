# Wake at ss_hot and ff_hot with the drawn array loads

Seen: in the CI run of commit 859eac1 the wake bench ended without a figure at ss_hot and ff_hot
("the edges hold no common phase on the bit grid"), where the CI run of commit 71a1a98 woke with
0 errors at both phases. At tt and ff_cold it woke with 0 errors (8 to 9 UI and 4 UI), and the
acquisition from the field condition stayed met at ss_hot and ff_hot.
Cause: not established. Between the two runs the V-to-I was redrawn and the VCO's array nets took
the drawn layout's extracted wiring as their loads, which leaves the V-to-I 32.7 and 36.1 deg of
phase margin at exactly these two corners (stability deck), the least of the five; the wake leans
on the V-to-I's start after 100 us of power-down, the acquisition does not. The bench's runs at
those corners were not examined further.
Fix: open, with the V-to-I's compensation for its drawn loads (signoff/pending, stability and wake).
