# V-to-I: retuning the compensation alone on the drawn loads

Seen: with the cell's wire loads at the first drawn layout's extraction (pass drain 186 fF, fold
nodes 43 and 52 fF, pass gate 513 fF), a coordinate search over the tail (4 to 7 um), the fold
sources (9.6 to 12.5 um), the cascode bias diode (1.68 to 3.36 um), R_x (8 to 26 um) and C_x (8 to
16 um squares) reached 44.1 deg worst over the five corners (scratch runs of the V-to-I stability
deck, schematic). A smaller tail, with a lower unity-gain frequency, lowered the margin instead of
raising it.

Cause: the pass drain's capacitance against the cascode's transconductance is a pole at 100 to
160 MHz, behind the point where the zero network injects its current, so no setting of R_x and C_x
reaches it. The network's weight follows the output mirror's impedance and the pair's
transconductance, which is why the tail moved the margin the wrong way.

Fix: the pass drain's wiring is cut in the layout (the pass device in rows of its own,
vco-layout-ota-phase-margin.md), and the compensation is then retuned for the new loads.
