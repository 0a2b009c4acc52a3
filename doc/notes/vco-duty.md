# VCO: clock duty 45.6 / 53.8 %

Seen: clk and clkb duty 45.6 % and 53.8 % at tt against 50 +- 3 %.
Cause: the first buffer's trip point sat off the middle of the ring's edges.
Fix: its PMOS widened to 2.0 um: 49.2 / 50.2 % at tt, 51.0 / 47.9 % at ss_hot.
