# VCO layout: array dummies kept by LVS

Seen: LVS failed with 46 pfet_01v8 classes in the layout against 45 in the schematic (parallel ones
as one), and port vdd with one extra pfet body and two sources or drains.

Cause: the end dummies of the unit arrays had source and drain on vdd and their gate on the pgate
strip, which ran through them. netgen drops a dummy only when all its terminals are on one net, so
it kept them as a device of their own.

Fix: the dummies have gate, source and drain on vdd (the upper gate bar joined to both stubs on met1),
the pgate strip joins only the active fingers, and it reaches the pgate column on met2 under the
dummies.
