# V-to-I margin with the loop filter on vctrl

Seen: with vctrl driven through the loop filter (R_lf, the hold switch and C_lf, as the macro has
it) in place of an ideal source, and the phase reference moved from 1 kHz to 0.1 Hz, the V-to-I's
margin on the drawn VCO fell to 59.4 deg at ff_cold, vctrl 1.10 V (`signoff run signoff/vco.toml`,
extracted), and to 59.7 deg in the macro's stability deck (`signoff sim` stability, extracted VCO
and pump). With the ideal source the same netlists read 61.0 and 61.3 deg. At tt the macro deck
fell from 72.6 to 69.0 deg.

Cause: vctrl is the gate of the OTA's reference input, and R_lf (31.5 kOhm) leaves it free to move
at the crossover. The reference device's gate capacitance couples the tail's swing onto vctrl, which
then feeds the loop a second time through the reference side. An ideal source on vctrl shorted that
path.

Fix: the zero-cancellation network was retuned on the extracted netlist with the new deck: R_x from
8.5 to about 6.5 kOhm (l 12 to 9 um) and C_x from 290 to 340 fF (12 to 13 um a side), in the cell
and in layout/vco.tcl. Scratch sweeps of R_x (l 8 to 14 um) and C_x (10 to 16 um) on the extracted
netlist at the five corners gave at best 63.8 deg worst (l 9, 13 um); a lower R_x raises ff_cold and
lowers ff_hot, a larger C_x does the opposite. The drawn VCO now holds 63.1 deg worst (ss_cold,
vctrl 0.55 V) and the macro deck 63.1 deg (ff_hot), with the follower at 80.7 deg or more; the
planted output-mirror fault reads 33.6 to 51.0 deg. The plan's target of 65 deg at the worst corner
is not reached by R_x and C_x alone.
