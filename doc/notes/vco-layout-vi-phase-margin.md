# VCO layout: V-to-I phase margin lost to wiring

Seen: with the first complete layout, the stability deck (a scratch copy with the Tian probe between
the ports rvi_top and ota_fb) gave a phase margin of 38.0 deg at tt on the extracted netlist, against
66.8 deg on the scratch schematic without wire loads. The row needs 60 deg.

Cause: wiring on the loop's inner nodes. With each net's Cw elements removed in turn from the
extracted netlist (scratch ngspice runs at tt), the margin rose by 11.6 deg for the pass drain
(244 fF), 6.3 deg for rvi_top and ota_fb (R_vi's track crossed the whole cell, 40 fF) and 9 deg for the
OTA's inner nodes (outa, outb, pmir, tail, iota, 20 to 55 fF each); removing pgate's 530 fF lowered it
to 28 deg, since pgate is the dominant pole.

Fix, partial: R_vi lies under the rows from a column at the cascode (rvi_top 7 fF), the pass drain
takes the first track of each array channel with a free track beside it, tracks are of the least
met2 width (pass drain 160 fF, pgate 513 fF), the OTA's pair sits over its loads, and nets of the loop
are kept off neighbouring tracks. The same deck on the extracted netlist then gives 46.1 deg at tt and
46.1 to 56.0 deg over the five corners, against 66.8 to 72.4 deg on the scratch schematic. The rest is
in the V-to-I's own design: the cascode's pole with 160 fF more on the pass drain, and the OTA's mirror
nodes at 19 to 29 fF.
