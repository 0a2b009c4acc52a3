# VCO layout: C_x's plates shorted by its top-plate strap

Seen: the first LVS of the layout with the new V-to-I found one MIM capacitor fewer in the layout
than in the schematic (6 against 7), and nx merged with the pass drain: the extracted C_x had both
plates on pdrain, and R_x's far end was on pdrain too.

Cause: the met4 strap from C_x's top plate to R_x was drawn across the strip at the generator's
right edge, where the kit's MIM generator brings the bottom plate up through via3 to met4. The strap
joined the two plates.

Fix: C_x is turned by 180 degrees, so that its bottom plate's strip faces the pass drain's column on
the left (a short met2 link) and the top-plate strap leaves on the free side. A strap to a MIM top
plate must never pass over the generator's contact strip.
