# VCO layout: a generated device went missing after the pass rows

Seen: with the pass device's 67-finger instance placed while the array rows were drawn, the next
device that the script generated (the tail's finger) was not found ("The selected cell ... is not
in the layout", then "Can't place a cell on an exact copy of itself" for every later device), and
Magic 8.3.629 aborted with "corrupted double-linked list" before its DRC.

Cause: not established. With the instance left unplaced, every later generated device was found.

Fix: the script records the pass rows' positions and places their instances after every other
generated device; Magic DRC, KLayout DRC and LVS are clean.
