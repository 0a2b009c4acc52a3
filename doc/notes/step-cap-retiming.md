# A 0.3 ns step cap drops bits in the retiming flops

Seen: the acquisition at tt, -3000 ppm, trim code 33, run as a plain deck at a 0.3 ns step cap,
gave one bit error at 160-240 UI (21 with the first pump); the data sampler's decisions were right at
every edge, but six times in 260 bits dout did not carry the previous decision (dout(k) != d(k-1)).
The same deck at 0.2 ns, and at 100 ps, gave no such miss and no error (lock at 28 UI at 0.2 ns).
Cause: at 0.3 ns the kit flops' internal edges are resolved too coarsely with device bypass on; the
circuit has half a period of setup on that path.
Fix: the whole-macro transients run at a 0.2 ns step cap (tools/macro.py).
