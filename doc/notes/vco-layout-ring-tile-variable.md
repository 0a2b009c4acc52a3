# VCO layout: the ring tile's heights clashed with a loop variable

Seen: Magic stopped on layout/vco.tcl with "can't set ry(p): variable isn't array".

Cause: the ring tile's array of heights was named ry, which the unit arrays' row loop already uses
as a plain variable at the global level.

Fix: the array is named ringy.
