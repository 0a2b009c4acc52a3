# vmid over-compensates at cold (open)

Seen: the divider's vmid rises +611 ppm/K from -40 to 27 C (planned about +505 ppm/K), so
vmid/R_vi is -1.3 % at -40 C; +512 ppm/K from 27 to 85 C leaves -0.4 % at 85 C (scratch decks, tt).
Cause: res_generic_nd's change is not linear over the range (-9.2 % at -40 C, +8.5 % at 85 C), and
the divider switches take a share of the leg resistance.
Fix: not yet. Levers: a lower compensation ratio (trading the cold end against the hot end) or
larger divider switches. This is 1.3 points of the 1.5 % temperature budget.
