# VCO layout: DAC drain tracks across the OTA

Seen: with the V-to-I and OTA groups placed first in the rows and the DAC switches after them, the
shared channel between the rows took 32 track heights, and the OTA's nets (fa, fb2, na, tail, nb)
were pushed to the lowest ones, 23 to 31. The extracted V-to-I loop's worst at each of the five
corners was 28.4 to 44.6 deg (`signoff run signoff/vco.toml`).

Cause: the 17 DAC drain nets and their base run from the arrays' columns at the left edge to their
switches. With the switches after the OTA, every one of those tracks crossed the OTA, so each OTA
pmos stub ran on met3 down past about 20 foreign tracks to its own.

Fix: the DAC switches are the first group again, so their tracks end before the V-to-I. The channel
took 24 heights, the OTA's nets 5 to 15, and the same run gave 32.1 to 41.4 deg. This did not
close the row (see the note "VCO layout: the new V-to-I's phase margin on the extracted netlist").
