# V-to-I: a lead zero in the OTA's mirror raised the crossover instead of the margin

Seen: a resistor between the output mirror diode's drain and its gate, with a MIM capacitor on the
gate (a zero at 1/(Rz*Cz), 40 to 100 MHz), moved the stability deck's unity-gain frequency from 50
to 122 MHz up to 60 to 232 MHz and the phase margin down to -65 degrees at ss_cold.

Cause: the zero flattens the loop gain above it, so the crossover moves out to where the pass
device's right-half-plane zero and the cascode's pole lag most, and the lead arrives where it is
needed least. At cold corners, where the diode's gm is higher, the pole that ends the lead moves up
and the effect grows.

Fix: none in the OTA. The pass device's zero is cancelled at the pass drain instead
(doc/notes/vco-vi-pass-zero.md).
