# Charge pump: I_dn cannot follow I_up within 50 ns of an enable from power-down

Seen: in the pump start deck at tt (tools/records.py, start_deck, schematic), with the VCO already
running when rx_on rises, I_dn came within 5 % of I_up 26 ns after rx_on. With vco_on rising
together with rx_on, as at an enable from power-down, I_up stayed at zero for about 150 ns and
reached its final 1.77 uA about 180 ns after the edge, and the 5 % window was entered 158 ns after
rx_on.

Cause: both pump currents come from the pass gate, so neither can start before the V-to-I does,
and the V-to-I's start (the pass gate slewing down from vdd, about 3 pF now) takes 150 to 200 ns. The
pump's own start is the charge sharing between icp_ref (held at vdd while off) and the mirror gate
(held at vss), which lands near the gate's operating voltage.

Fix: none in the pump. The enable case waits for the V-to-I's start (vitaclock architecture,
section 4, the V-to-I start budget). While I_up is still zero the charge sharing lets about 20 fC
of down current through, which moves C_lf (22 pF) by about 1 mV.
