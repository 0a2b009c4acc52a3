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

Fix: the pass device is drawn as two rows of its own under the DAC, each a generated device of 67
fingers of the unit's 0.5/2 um that share their diffusion, with a unit dummy at each end. The DAC
array is 4 by 29 unit slots without it. The pass drain's extracted wiring falls from 186 to 109 fF
(71 fF to ground, 13 fF to the pass gate, 14 fF to C_x's top plate, 11 fF to rvi_top); per drain
strip it stays about 1.4 fF, so the shared strips only halve it. The compensation is retuned for it:
the cascode bias diode 4.2 um in two fingers (vco-vi-cascode-triode.md), the pass cascode 24/0.35
um, the tail 40 uA, R_x 12 um (about 8.5 kOhm) and C_x 12 by 12 um. The cell's wire loads carry the
new extraction, couplings included (vco-vi-lumped-pass-drain-load.md).

Phase margin at vctrl 0.55 / 1.10 V and unity-gain frequency:

| corner | schematic, drawn loads | UGF MHz | extracted VCO | UGF MHz |
|---|---|---|---|---|
| tt | 93.4 / 82.1 deg | 73.0 / 71.9 | 89.8 / 72.6 deg | 50.9 / 63.6 |
| ss_cold | 62.5 / 66.7 deg | 117.0 / 105.8 | 62.8 / 62.5 deg | 94.3 / 86.7 |
| ss_hot | 90.8 / 74.1 deg | 27.1 / 33.4 | 88.1 / 69.6 deg | 28.7 / 33.8 |
| ff_cold | 75.9 / 66.9 deg | 117.5 / 123.2 | 75.8 / 61.4 deg | 90.5 / 103.0 |
| ff_hot | 63.8 / 70.1 deg | 29.0 / 42.4 | 63.7 / 67.3 deg | 29.6 / 43.8 |

The schematic column is the macro's stability deck (`signoff sim signoff/vitaclock.toml stability`);
the extracted column is the V-to-I stability deck on the extracted VCO in a scratch configuration of
kind analog (DRC and LVS clean, `signoff run`). The least margins, at ss_cold and ff_cold, are 1.4
to 2.5 deg above the row. In scratch runs the worst margin fell 4 to 7 deg for 6 % more or less
tail current, which sets the output mirror's current and with it the weight of the zero network.
The unity-gain frequency at ss_hot and ff_hot stays under the 50 MHz of the latency budget, and the
V-to-I's start is longer than before (vco-vi-start-drawn-loads.md).
