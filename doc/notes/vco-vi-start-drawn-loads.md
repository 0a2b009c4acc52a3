# V-to-I start with the drawn loads and the new compensation

Seen: `make cp_start` on the cell before the V-to-I's compensation for its drawn loads (commit
bcd51bd, whose array nets already carried the drawn wiring) gives I_vi settled to 1 % 84.9 to 128.7 ns
after vco_on; doc/records/cp_start.md still held 40.7 to 55.8 ns from before those loads. With the
new compensation the same record first gave 106.1 to 158.3 ns.

Cause: at enable the pass gate slews through its dead swing and on down while the pass drain charges
up to the cascode's source voltage, so no current reaches R_vi until the pass device is fully on.
The pass drain's rise of about 1.2 V lifts C_x's far plate, and C_x then discharges through R_x into
the output mirror's diode for about 30 ns. The mirror copies that current onto the pass gate as a
pull-down, so I_vi holds at about twice its final value until C_x is discharged. The larger C_x,
the smaller R_x and the higher cascode bias of the new compensation all lengthen this. A slower
cascode bias (an RC of 200 kOhm and 1 pF on gcas) gave 86.7 ns at tt in a scratch run, and a
weaker boost made it later.

Fix, partial: the fold-collapse pull-up xpbup from 1 to 3 um, which works against the mirror in
that phase: 93.3 to 143.5 ns (`make cp_start`, schematic). The start stays open (vi_start).
