# Charge pump: I_dn cannot follow I_up within 50 ns of an enable from power-down

Seen: in the pump start deck (`make cp_start`, schematic) with vco_on rising together with rx_on,
as at an enable from power-down, I_up stayed under 1 % of its final value for the first 50 ns and
the 5 % window was entered 159 to 260 ns after rx_on at the five corners. With the VCO already
running when rx_on rises, the window is entered 5.8 to 10.9 ns after rx_on.

Cause: both pump currents come from the pass gate, so neither can start before the V-to-I does,
and the V-to-I's start (the pass gate slewing down from vdd, about 3 pF now) takes 150 to 250 ns.

Fix: none in the pump. The enable case waits for the V-to-I's start (vitaclock architecture,
section 4, V-to-I start). While I_up is still zero the charge shared from icp_ref onto the
mirror gate lets about 20 fC of down current through, which moves C_lf (22 pF) by about 1 mV.

Later: with the V-to-I's new start (doc/notes/vco-vi-start-boost.md), the enable case enters the 5 %
window 46 to 78 ns after rx_on at four corners and 140 ns at ss_cold, where I_vi has settled by
55 ns and the down mirror's gate, charged from icp_ref, takes the rest (`make cp_start`,
schematic).
