# ctrl: the sleep current rose after a preset window

Seen: with presetb from a NOR of test and first and preset from an inverter after it, the sleep
row at ff_hot read 1.636 uA against 1.568 uA with the kit-cell ctrl (`signoff sim` sleep, cells of
18975d4 and 73933c8). The first power-down, which follows the preset window, drew 1.74 uA falling
to 1.60 uA over its first microsecond; the later ones and every one of the kit-cell run held 1.55
to 1.59 uA.

Cause: at the end of the window presetb rose before preset fell, so the loop filter's divider opened
its upper switch first and left vmid at about 1.0 V. In power-down vmid floats, and the upper
switch's leakage (40 um, L=0.15) charged it towards vdd through that microsecond: 1.04 V at 0.45 us
after en fell, 1.39 V at 1.4 us. The kit cells' or2 and inverter dropped preset first, and vmid
stood at 1.72 V 0.45 us after en fell (scratch reruns of both sleep decks with the nodes saved).

Fix: preset from a NAND of testb and firstb, presetb from an inverter after it, so preset falls
first as before (two more MOS). The row then read 1.591 uA (five phases 1.548 to 1.591, cells of
c19bade). vmid is now left at 1.19 V and still charges, to 1.38 V 0.45 us after en fell and
1.56 V at 1.4 us: the kit cells' slower drivers held the upper switch on longer. Slowing presetb's
rise to match would also hold the preset switch's PMOS on while vmid rises and pull C_lf up with
it, so presetb keeps its fast edge.
