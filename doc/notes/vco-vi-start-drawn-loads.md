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

## Pass drain preset

A preset of the pass drain in power-down, so that the pass device finds it near its working
voltage at enable, was drawn and signed off on the block (branch vistart, commit 716a2e8; the branch
did not land, so this repository does not hold it, and the table below is its record). It is not
in the macro's cells: it still misses 50 ns, its preset voltage is set by leakage, and the macro
benches have not been run on it. Four devices were added and one was replaced:

| device | role |
|---|---|
| xppreen, xppre | switch and PMOS diode: the pass drain a threshold below vdd in power-down |
| xpoffcb | holds the cascode gate at vdd in power-down (was xnoffcb, to vss), so the preset does not reach R_vi |
| xnstcb | pulls the cascode gate down from vdd while the boost runs |
| xpnast | feeds the output mirror's diode while rp is low, so C_x charges through R_x from it and not from the fold current |

The boost sink xnboost is cut from 2 to 1.5 um. A preset to vdd itself leaked into R_vi
(vco-vi-start-pdrain-rail-preset.md). The diode's preset voltage is set by subthreshold currents and
junction leakage, not by a bias: on the extracted VCO it is 1.30 V (ss_hot) to 1.79 V (ff_cold),
against working voltages of 1.21 to 1.62 V. I_vi in power-down is at most 1.0 nA (ff_hot).
The macro's sleep row gives 0.511 uA at ff_hot (`signoff sim signoff/vitaclock.toml sleep --corner
ff_hot`); the other corners were not run.

I_vi settled to 1 % after vco_on, in the pump start deck (tools/records.py, start_deck, enable
case) in scratch runs. "Extracted" is the deck on `signoff extract`'s netlist of the layout;
"wired" is the cell with the wire-load block of commit 782550a appended. The earlier figures are the
same decks on main's cell and layout.

| corner | extracted ns | earlier, extracted ns | wired ns | earlier, wired ns | peak, extracted uA |
|---|---|---|---|---|---|
| tt | 74.6 | 140.9 | 102.8 | 129.5 | 28.0 |
| ss_cold | 98.4 | 139.7 | 119.6 | 143.5 | 19.2 |
| ss_hot | 92.0 | 172.7 | 130.8 | 138.9 | 18.1 |
| ff_cold | 67.5 | 103.5 | 81.9 | 93.3 | 47.3 |
| ff_hot | 76.6 | 115.2 | 87.7 | 106.2 | 43.6 |

The start still misses 50 ns at every corner. The estimated wire loads no longer predict the
extracted start (vco-vi-start-gcas-from-vdd.md), so the extracted column is the reference. At ss_cold
the pass gate's slew of about 1.1 V is the limit, and at the ff corners I_vi still peaks at about
twice its final value while the replica releases the boost late (vco-vi-start-boost-extracted.md).
doc/records/cp_start.md is not regenerated, because `make cp_start` simulates the cell without wire
loads. The figures were not checked by halving the step cap.

The V-to-I stability row on the extracted VCO (`signoff run signoff/vco.toml`, SIGNOFF PASS):

| corner | phase margin at vctrl 0.55 / 1.10 V | UGF MHz |
|---|---|---|
| tt | 88.6 / 71.5 deg | 49.7 / 62.9 |
| ss_cold | 62.1 / 61.5 deg | 92.5 / 85.6 |
| ss_hot | 87.3 / 68.8 deg | 28.7 / 33.7 |
| ff_cold | 75.0 / 60.3 deg | 88.4 / 101.7 |
| ff_hot | 63.2 / 66.4 deg | 29.6 / 43.7 |

The worst margin falls from 61.0 to 60.3 deg (ff_cold, vctrl 1.10 V).
