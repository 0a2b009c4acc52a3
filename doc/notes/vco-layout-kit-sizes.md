# VCO layout: R_vi and the ring capacitors off the kit generators' sizes

Seen: the kit's Magic generator drew R_vi (res_high_po, w=0.5 in the schematic) 0.35 um wide, and the
ring capacitors (cap_mim_m3_1, 2 by 1.45 um) 2 by 2 um.

Cause: the kit offers high-po poly only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and its
MIM generator has a 2 um least side, though the DRC rule for capm is 1 um.

Fix: the layout script raises the generator's wmax to 0.5 um and lowers the MIM's least side to 1 um,
so both are drawn as the schematic writes them (the ring capacitors are 1 by 1.5 um since the ring
tile). Both pass Magic and KLayout DRC and LVS; a 0.5 um high-po resistor is, however, not one of the
widths that the foundry characterises.

R_vi has since moved to 0.69 um, a characterised width, with its length at 95.3 um: an operating
point of the two resistors alone at tt, 27 C gave 45.42 kOhm for 0.5 by 67 um and 45.41 kOhm for
0.69 by 95.3 um (0.69 by 92.46 um, the length scaled with the width, gave 44.07 kOhm). R_x in the
V-to-I's zero-cancellation network (0.5 by 18.5 um) is still drawn at 0.5 um with the raised wmax.
