# V-to-I: wide PMOS loads under the native pair put a pole near 100 MHz

Seen: a native NMOS pair into lvt PMOS diode loads (W=8, chosen for the pair's drain headroom at
vctrl 1.10 V, 1.62 V, -40 C), mirrored to the pass gate, gave phase margins of -63 to 13 degrees
at 70 to 170 MHz in the stability deck.

Cause: each load node carried the diode's and the two mirror gates' capacitance, about 100 fF, on
1/gm near 15 kOhm: a pole near 100 MHz, in the loop's path.

Fix: a folded cascode. The pair's drains sit at the fold sources, 0.2 to 0.35 V under vdd, so the
pair has headroom at any vctrl, and the only mirror left is a small NMOS diode at 5 uA with its pole
near 1 GHz.
