# ctrl: standard-vt PMOS drew 0.48 uA in power-down

Seen: with standard-vt PMOS throughout, ctrl alone drew 0.48 uA in power-down at ff_hot, where the
kit-cell ctrl draws 5.5 nA (operating point, en=0, rst_n=1, clk high, scratch deck). The ctrl check
of that version read 0.42 uA against its 0.1 uA budget.

Cause: at ff_hot a standard-vt PMOS of L=0.15 um leaks about 50 nA/um with its gate at vdd and
1.98 V across it. The drivers of preset, vco_on, rx_on, hold and clampb, whose PMOS are off in
power-down, carried most of it (97 nA in preset's 2 um PMOS alone).

Fix: hvt PMOS everywhere, as in the kit's own cells. ctrl then draws 1.8 nA at the same operating
point and 2.05 nA in the ctrl check's power-down at ff_hot (doc/records/ctrl_check.md). The
counter's L=4 keepers (doc/notes/ctrl-keeper-ratio.md) still give way to the weaker hvt PMOS at
every corner of the record.
