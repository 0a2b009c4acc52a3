# Ring: the cascode bias cannot start from power-down

Seen: in the acquisitions at tt (`signoff sim` acquire, schematic, both rates) the macro gave no
rclk edge at all, and the bench stopped with "edge times is empty". The VCO alone had run in every
row of `make ring`, where the operating point starts with vco_on already high.
Cause: vcn's diode was fed from a copy on osc_p, and osc_p carries current only through the cascode
xncpref, whose gate is vcn. From power-down (vcn at vss, osc_p at vdd) no current flows in either,
and that state holds.
Fix: vcn's diode is fed by a PMOS mirror of the vcp diode, and the vcp diode by a copy on osc_n
with no cascode. At wake the DAC's current lifts osc_n, vcp follows, then vcn, and the cascodes
come on; osc_p also loses a gate.
