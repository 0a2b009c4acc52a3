# V-to-I: the pass drain's extracted wiring lumped to vss

Seen: with the pass drain's 109 fF of extracted wiring written as one load to vss (and rvi_top's
18 fF likewise), the macro stability deck gave 56.9 deg at ff_hot, against 63.7 deg for the same
corner on the extracted VCO.

Cause: 38 fF of it couples to C_x's top plate (14 fF), the pass gate (13 fF) and R_vi's top
(11 fF). To vss, the first adds a load where it in fact adds to C_x, and the second loses its
feedforward from the pass gate.

Fix: the cell's wire loads carry those three couplings as capacitors between the nets, and the
pass drain and rvi_top keep 71 and 6.5 fF to vss. The macro deck then gives 63.8 deg at ff_hot.
