# Charge pump: the down mirror took 384 ns to start at ss_cold

Seen: with the down mirror gated by rx_on and started by charge sharing (icp_ref held at vdd and
the mirror gate at vss while off), the pump start deck (tools/records.py, start_deck, schematic)
settled I_dn within 5 % of I_up 11 to 27 ns after rx_on at four corners but 384 ns after it at
ss_cold, with I_dn at 0.58 of I_up after 50 ns.

Cause: at 1.62 V and -40 C the mirror's diode sits near 1.0 V, so the minimum NMOS diode switch,
its gate at vdd, barely conducts, and the charge shared from icp_ref (30 fF at 1.62 V onto about
125 fF of gate) lands far below the diode voltage.

Fix: the mirror runs whenever the VCO does (its switches on vco_on instead of rx_on), so it is
settled when rx_on rises, and the diode switch is a transmission gate. The pump then settles in 5.8
to 10.9 ns at the five corners (`make cp_start`).
