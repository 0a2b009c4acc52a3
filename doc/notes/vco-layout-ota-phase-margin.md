# VCO layout: the new V-to-I's phase margin on the extracted netlist

Seen: with the V-to-I redrawn for the native-input folded-cascode OTA (DRC clean, LVS matched
against the cell), the stability row on the extracted netlist gives a worst of 31.3 to 40.3 deg at
the five corners (all ten values 31.3 to 50.0 deg), lowest at ff_cold with vctrl at 1.10 V (`signoff run signoff/vco.toml`, layout of the
commit that moved R_vi to 0.69 um). The same deck on the schematic without wire loads gives 88.1 and
77.8 deg at tt and 71.7 and 74.8 deg at ff_hot (scratch runs of signoff's stability decks). The row
needs 60 deg.

Cause: the wiring on five nets of the loop. Scratch runs of the same deck on the extracted netlist at
tt, with each group's wiring capacitors (Cw) removed:

| wiring removed | extracted wiring | phase margin at vctrl 0.55 / 1.10 V |
|---|---|---|
| none | | 44.0 / 38.9 deg |
| pass drain (pdrain) | 186 fF | 68.2 / 60.7 deg |
| fold nodes (fa, fb2) | 43 and 52 fF | 52.6 / 51.3 deg |
| R_vi top and OTA input (rvi_top, ota_fb) | 12 and 3 fF | 52.6 / 47.6 deg |
| all five | | 88.2 / 84.0 deg |

At ff_cold the five nets' wiring takes the margin from 92.2 / 77.6 deg to 36.8 / 31.3 deg. The pass
drain's wiring is the 134 interleaved pass fingers' drain stubs and tracks over the array's nwell (71
fF of it to vdd, 30 fF to pgate). Of the fold nodes, 15 fF (fa) and 33 fF (fb2) are to vss, which
includes the nwell of each folded cascode: its bulk is its source, so it needs a well of its own. The zero-cancellation network (R_x, C_x)
was tuned on the schematic's pass drain, which carries none of this.

Fix, open: the layout alone cannot recover 30 deg. The V-to-I has to be compensated for the pass
drain and fold nodes as drawn (the cell's estimated wire loads on pdrain, fa and fb2 would have to
carry about 190, 45 and 50 fF). As a pointer only, a scratch retune of the extracted netlist with
C_x at 14 by 14 um and R_x at 12 um gave 72.1 / 56.7 deg at tt, 63.0 / 47.6 deg at ff_cold and
78.3 / 53.0 deg at ss_hot: better, and still short at vctrl 1.10 V.
