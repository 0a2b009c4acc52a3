# ctrl: the pass-gate counter counted both clock edges

Seen: the first hand-written ctrl, a ripple counter of pass-gate master-slave stages, ended the
preset window after 3 clk falling edges in place of 16 (ctrl alone at tt, a scratch run of the deck
that `make ctrl_check` now runs). Stage 0 toggled on clk's rise as well as on its fall.

Cause: each stage's pass gates take count_clk and its inverse, which lags by an inverter. As the
master opens, both its pass gate and the slave's conduct through their PMOS for that lag, and the
master's new value runs round the loop into the slave before the slave closes.

Fix: clocked-inverter latches in every stage. While a clock and its inverse are both low only the
latches' pull-ups are on, and a rise through the master can only pull the slave down, which its
pull-up path cannot do; the same holds for both high. The stage grew from 15 to 17 devices, and
the window reads 16 falling edges at tt, ss_cold and ff_hot (doc/records/ctrl_check.md).
