# VCO layout: ring switches grouped apart from the starved pairs

Seen: with the five cells' switches, clamps and first clock buffer placed side by side in the order
0 4 1 3 2 and the starved pairs moved to a group of their own after them (ring capacitors at a 5 um
pitch under the switches), the extracted wiring on each ring node is 14.9 to 16.5 fF, against 14.3
to 16.7 fF in the first layout. The VCO alone at tt, 1.8 V, 27 C, code 32, vctrl at vmid (scratch
deck of tools/macro.py's VCO-alone circuit, 50 ps cap, bypass off) runs at 58.9 MHz on the extracted
netlist against 109.3 MHz on the schematic without wire loads (58.97 and 109.30 MHz at a 25 ps cap).
The ring's source nodes sp and sn carry 11.0 to 15.3 fF each. In a scratch copy of the macro's
configuration that simulates this layout (and the pump's) extracted, the trim search at tt stopped
at code 63 at 78.8 MHz (0.1 ns cap, bypass on), and `signoff sim` of the acquire bench at tt gave 35
and 33 errors at -3000 and +3000 ppm (residual -24.1 and -24.2 % at 160 UI).

Cause: a ring node's track along the row got shorter, but the node still needs a column through both
rows, from the pmos gate channel above the pmos row to the nmos gate channel below the nmos row. That
column crosses the shared channel, whose 24 track heights are set by the DAC's drain tracks at the
other end of the rows, and the node's tracks there lie beside the sp and sn tracks. Neither depends
on how far apart the cells sit.

Fix: the ring is drawn as a tile of its own outside the rows (doc/notes/vco-layout-ring-load.md):
the ring nets run on three tracks between each stage's pmos and nmos switches, the capacitor lies over
its own cell's nmos starve and the starves stand over and under their switches. The ring capacitors
are 1 by 1.5 um, sized for the tile's 4.2 to 5.3 fF of wiring a node.
