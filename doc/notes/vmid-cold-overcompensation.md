# vmid over-compensates at cold

Seen: the divider's vmid rises +611 ppm/K from -40 to 27 C (planned about +505 ppm/K), so
vmid/R_vi is -1.3 % at -40 C; +512 ppm/K from 27 to 85 C leaves -0.4 % at 85 C (scratch decks, tt).
Cause: res_generic_nd's change is not linear over the range (-9.2 % at -40 C, +8.5 % at 85 C), and
the divider switches take a share of the leg resistance.
Fix: a short res_high_po (w=5, l=2) in series with the diffusion in the lower leg dilutes the leg's
temperature coefficient, and the upper leg is lengthened to 25.2 um to keep vmid near 0.79 V. The
bow then splits between the two ends: vmid/(vdd*R_vi) against 27 C is -0.5 to -0.9 % at -40 C and
-0.6 to -0.9 % at 85 C on tt, ss and ff at 1.62, 1.8 and 1.98 V (operating-point scratch decks of
the lf cell with a copy of R_vi, schematic).
