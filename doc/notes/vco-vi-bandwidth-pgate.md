# V-to-I: unity-gain frequency fell to 7.5 MHz with the matched arrays

Seen: with the pass device, DAC and pump units redrawn as 0.5/2 um fingers (for the DAC's worst step
and the pump's match), the stability deck at tt gave 84 degrees of margin but a unity-gain
frequency of 7.5 to 11.5 MHz over the vctrl range, against 20 to 31 MHz before.

Cause: the pass gate is the OTA's one high-impedance node, and its gate area grew from about 150 to
about 390 um2 (134 pass fingers, 116 DAC fingers, two pump stacks of 54 fingers, all 1 um2).

Fix: the OTA's tail from 2.5 to 10 uA (1:1 with the iota diode). The pair moves toward moderate
inversion, so Gm rose about 2.4 times: 18.6 to 27.7 MHz and 73.2 degrees at tt (`signoff sim
signoff/vitaclock.toml stability --corner tt`), 76.9 degrees at ss_cold and 77.0 at ff_hot. Cost:
7.5 uA more from the supply while the VCO runs.
