# VCO layout: the ring's wiring halves its frequency

Seen: the first complete VCO layout (layout/vco.tcl, five delay cells placed in the order 0 4 1 3 2
so that every ring net is of equal length) puts 14.3 to 16.7 fF of wiring on each ring node, where
the schematic estimates 1 fF. The VCO alone at tt, 1.8 V, 27 C, code 32, vctrl at vmid (scratch
deck of the ring bench's circuit, 50 ps cap, bypass off) ran at 54.8 MHz on the extracted netlist
against 100.1 MHz on the schematic. The trim DAC's +38 % cannot make that up.

Cause: each ring node carries about 14 fF of its own (the 5.8 fF MIM capacitor, the next cell's
gates, the clamp and the switch drains), so 15 fF of wiring nearly doubles it. The equal-length
placement routes every ring net across two cell pitches and down to the capacitor row.

Fix: the ring is drawn as a tile of its own right of the rows (layout/vco.tcl, ring tile, 45.7 by
19.8 um): five identical stage cells of 4 um in the order 0 4 1 3 2, the starves stacked over and
under their switches, the ring nets on three met2 tracks between the pmos and nmos switches, each
capacitor over its own cell's nmos starve, the reference diodes and the clock buffers at the two
ends. The ring capacitors are 1 by 1.5 um (3 fF), and the cell's wire loads on the ring, osc_n,
osc_p, clk and clkb are the tile's extracted wiring.

| net | wiring (fF) |
|---|---|
| ring0, ring1, ring3, ring4 | 4.3, 4.4, 4.7, 4.2 |
| ring2 (with its run to the clock buffer) | 5.3 |
| osc_n, osc_p | 59.7, 26.4 |
| clk, clkb | 2.6, 2.4 |

The wiring is the sum of the Cw elements on each net in a scratch `signoff run --only
drc,lvs,pex` of a configuration of kind analog; DRC is clean in Magic and KLayout and LVS matches
the cell without its wire loads.

| process | schematic f (MHz) | extracted f (MHz) | schematic clk / clkb duty (%) | extracted clk / clkb duty (%) |
|---|---|---|---|---|
| tt | 96.52 | 100.47 | 49.1 / 50.3 | 49.2 / 50.5 |
| ss | 76.99 | 80.22 | 50.1 / 49.3 | 50.4 / 49.2 |
| ff | 123.20 | 127.87 | 48.4 / 50.9 | 48.3 / 51.3 |

These are scratch decks of the ring bench's circuit (the VCO alone at 1.8 V, 27 C, code 32, vctrl
preset to vmid) at a 50 ps cap with bypass off. Halving the cap moved tt by +0.02 % on the schematic
(96.54 MHz) and by +0.01 % on the extracted netlist (100.48 MHz).

The extracted ring runs 3.8 to 4.2 % faster than the schematic with the same wire loads. The starves'
drain nodes carry 2.5 fF (sp) and 1.6 fF (sn) of wiring that the cell does not estimate, and their
charge, shared into the node as a switch closes, speeds each edge: the schematic with those loads
added runs at 103.9 MHz at tt. The coupling between ring nodes (0.4 to 0.6 fF a pair) slows it
back part of the way.

osc_n's 59.7 fF is mostly its track along the rows from the DAC switches, which stand at the rows'
left end, far from the tile.

The aim of at most about 3 fF a node is not met. What is left is spread over every part of the node:
the gate and drain columns between the switches, the clamp's bar, the via stack and the 2.4 to 3.6 um
met4 strap to the capacitor, and a track grown to the same length in all five nets (12.3 um of track
and strap), at about 0.08 fF/um for a least-width wire (Magic's sky130 fringe coefficients). The
capacitor is now a smaller share of the node than the wiring, so the period follows the gates,
junctions and wiring more than it did; the ring ratio record (doc/ring-ratio.md) has not been made
again with it.
