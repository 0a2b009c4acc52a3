# V-to-I: unity-gain frequency fell to 7.5 MHz with the matched arrays

Seen: with the pass device, DAC and pump units redrawn as 0.5/2 um fingers (for the DAC's worst step
and the pump's match), the stability deck at tt gave 84 degrees of margin but a unity-gain
frequency of 7.5 to 11.5 MHz over the vctrl range, against 20 to 31 MHz before.

Cause: the pass gate is the OTA's one high-impedance node, and its gate area grew from about 150 to
about 390 um2 (134 pass fingers, 116 DAC fingers, two pump stacks of 54 fingers, all 1 um2).

Fix: the OTA's tail from 2.5 to 10 uA (1:1 with the iota diode) and its input pair from W=2 to W=4.
At tt the loop now crosses unity at 23.9 to 36.7 MHz with 66.0 degrees of margin (`signoff sim
signoff/vitaclock.toml stability --corner tt`, schematic); the margin is 66.0 to 71.6 degrees at the
five corners. Cost: 7.5 uA more from the supply while the VCO runs, and 1 um2 more gate on vctrl.

Later: the unity-gain frequency is at least 50 MHz at every corner with the right-half-plane zero
of the pass device cancelled (doc/notes/vco-vi-pass-zero.md).
