# Ring: the snap devices load the cell output

Seen: with snap devices of 1 and 2 um and their enables of 1 and 2 um, the cell output inverter took
100 to 120 ps and the ring ran at 75 MHz at tt, 1.8 V, 27 C; with no snap devices at all the trip
inverters saw the slow ramp through their whole transition and f*vdd/I_osc moved 6 % from 1.62 to
1.98 V at -40 C (benches/ring.py --point, schematic, 20 ps cap).
Cause: each output drives its own two snap gates and the next cell's switches and enables, about
7.5 um of gate. Without the snap, the trip inverter's delay follows its overdrive and so the supply.
Fix: snap devices and enables at half size (0.5 and 1 um) with a 1/2 um output inverter: 1.98 V
against 1.62 V at -40 C came to 2.6 %, and the temperature term to about 2 %.
