# Scratch decks: the kit's models stop with "Dsub is negative"

Seen: a plain `ngspice -b` run of a deck with the same model lines as the sign-off headers stopped at
its operating point with "Fatal: Dsub = -1.61069 is negative" for a ring NMOS (4/1 um, four fingers),
while the same deck ran under `signoff sim`.

Cause: the kit's models need ngspice's HSPICE compatibility and no model check, which `signoff`
sets in the start-up file of its own runs (`set ngbehavior=hsa`, `set ng_nomodcheck`).

Fix: the record scripts (tools/records.py) write a `.spiceinit` with those settings into each run's
folder and point SPICE_USERINIT_DIR at it.
