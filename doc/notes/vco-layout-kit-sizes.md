# VCO layout: R_vi and the ring capacitors off the kit generators' sizes

Seen: the kit's Magic generator drew R_vi (res_high_po, w=0.5 in the schematic) 0.35 um wide, and the
ring capacitors (cap_mim_m3_1, 2 by 1.45 um) 2 by 2 um.

Cause: the kit offers high-po poly only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and its
MIM generator has a 2 um least side, though the DRC rule for capm is 1 um.

Fix: the layout script raises the generator's wmax to 0.5 um and lowers the MIM's least side to 1 um,
so both are drawn as the schematic writes them. Both pass Magic and KLayout DRC and LVS; a 0.5 um
high-po resistor is, however, not one of the widths that the foundry characterises.
