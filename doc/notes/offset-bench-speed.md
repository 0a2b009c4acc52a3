# Offset bench: 80 s a run

Seen: the first offset deck took 80 s a run (30 runs a row).
Cause: `.tran 0.1n` capped the step, `reltol=1e-4`, and a 3.3 us ramp.
Fix: no step cap beyond the clock's own edges, default reltol (the nominal figures moved by under
0.01 mV), 1 us ramps each way: about 21 s a run.
