# Ring: source-side switches dump the starve gate charge into the ramp

Seen: with the charge and discharge switches moved to the source side of the starve devices (to keep
charge sharing off the ramp node), the VCO alone ran at 31 to 36 MHz at tt, 1.8 V, 27 C instead of
about 80 MHz (benches/ring.py --point, schematic, 20 ps cap).
Cause: while its switch is off, a starve device's source floats and settles a threshold from its
gate. The source carries the device's gate-source capacitance (about 45 fF for the 8/1 um lvt PMOS),
and when the switch closes that charge, several times the ramp node's own, is shared with the ramp.
The source switch's drop also comes straight off the starve device's Vgs.
Fix: the switches sit at the drain again, and a dump switch keeps each starve device conducting
while its ramp switch is open (see ring-drain-charge-sharing.md).
