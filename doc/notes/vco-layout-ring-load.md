# VCO layout: the ring's wiring halves its frequency

Seen: the first complete VCO layout (layout/vco.tcl, five delay cells placed in the order 0 4 1 3 2
so that every ring net is of equal length) puts 14.3 to 16.7 fF of wiring on each ring node, where
the schematic estimates 1 fF. The VCO alone at tt, 1.8 V, 27 C, code 32, vctrl at vmid (scratch
deck of the ring bench's circuit, 50 ps cap, bypass off) ran at 54.8 MHz on the extracted netlist
against 100.1 MHz on the schematic. The trim DAC's +38 % cannot make that up.
Cause: each ring node carries about 14 fF of its own (the 5.8 fF MIM capacitor, the next cell's
gates, the clamp and the switch drains), so 15 fF of wiring nearly doubles it. The equal-length
placement routes every ring net across two cell pitches and down to the capacitor row.
Fix, open: the ring must be drawn compact (ring nets of a few um, the capacitor under its own node)
and its MIM capacitors sized for the extracted node, so that the extracted VCO runs near 100 MHz at
the mid code. Until then the macro benches simulate the VCO's schematic.
