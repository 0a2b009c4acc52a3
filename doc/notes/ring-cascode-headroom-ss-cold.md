# Ring: the cascoded reference stalls the ring at ss, 1.62 V, -40 C, code 63

Seen: with regular-Vt reference and copies (0.5/0.5 um fingers) and the vcn diode fed I_osc/4,
the VCO alone at ss, 1.62 V, -40 C and code 63 did not run: clk stayed low, osc_n rose to 1.13 V
and I_osc reached 8.97 uA where about 11.8 uA was due (`make ring`, trim range rows, schematic,
20 ps cap).
Cause: the vcn diode left the reference diode's drain at about 0.1 V at that corner, so the diode
went into triode, and the loop raised osc_n until the DAC's switches (sources on osc_n, gates at
1.62 V) ran out of gate drive. The narrow 0.5 um fingers also carry a higher threshold than the
first cut's 1 um ones.
Fix: the reference, its copy into the PMOS side, the starve copies and the vcp branch are lvt
devices (osc_n 0.72 V at that point), the vcn diode takes I_osc/2 (the copies' drains near 0.4 V)
and the discharge switches are lvt, so that they conduct above the cascode's drain at 1.62 V.
