# Charge pump: the up current arrived 1 us after enable

Seen: in the acquisition at tt, -3000 ppm (`signoff sim ... acquire`, first cut), up pulses from
the detector moved vctrl not at all for the first 60 to 140 bits, while down pulses worked from
about bit 30; the loop could only slow the VCO, and 21 bits were wrong in the 160-240 UI window.
Cause: the pump's reference mirrors were gated off in power-down with their gates at the rails.
At enable the NMOS gate (about 0.8 pF of matching-sized devices) charged from vss with the 0.9 uA
of icp_ref, and only then could the NMOS copy slew the PMOS mirror's gate (about 1.1 pF) down from
vdd with the same 0.9 uA: over 1 us in all.
Fix: the up source is now 8 units of the VCO's pass device on the VCO's pass gate (pgate), so it is
I_vi/20 as soon as the V-to-I is, with a series switch on rx_on; the NMOS mirror is W=1.5 L=3
(a quarter of the area), so its gate charges in about 0.15 us. Cost: the pump's mismatch grows
(the area traded for speed), not yet simulated at the corners (pending: cp_match_mismatch).

Later: the up source and the down mirror's reference are adjacent units on the VCO's pass gate, and the down mirror runs whenever the VCO does (doc/records/cp_start.md).
