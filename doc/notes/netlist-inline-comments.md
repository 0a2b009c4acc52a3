# Inline `*` comments stop ngspice

Seen: every cell with a size reason written after the device as `... 8f  * 40 um of met1` failed to
load: "unknown parameter (*)".
Cause: ngspice takes `*` as a comment only at the start of a line; after an element it is read as a
parameter.
Fix: inline reasons start with ` $ `, or stand on their own comment line above the device.
