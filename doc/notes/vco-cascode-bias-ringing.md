# V-to-I: the cascode bias node rang with the pass cascode near 40 MHz

Seen: with the pass cascode's and the OTA's folded cascodes' gates on one node (gcas) from an lvt
diode at 2.5 uA, the pass stage's drain voltage peaked by 8 dB near 40 MHz with the loop opened at
the pass gate, and the phase margin fell by about 20 degrees.

Cause: gcas had about 110 kOhm to vdd, so the pass cascode's gate-source capacitance (45 fF) and
the pass drain's swing moved it, a local feedback around the cascode.

Fix: the diode runs at 10 uA and a 50 fF MIM capacitor holds gcas to vdd. Larger capacitors slowed
gcas at enable (200 fF took about 70 ns from 2.5 uA).
