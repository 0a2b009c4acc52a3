# Ring: instance names shared with the trim switches

Seen: a variant of the cell with lvt discharge switches stopped ngspice with "device already
exists, bail out" on xnsw0.
Cause: the discharge switches had been named xnsw0 to xnsw4, the names of the DAC's trim switches
in the same subcircuit. While the two used different models their flattened device names differed
and ngspice took both without a word.
Fix: the ring's switches are named xpcharge, xndischarge, xpdump and xndump.
