# ff_cold: a 0.2 ns step cap misreads the data sampler

Seen: the acquisition at ff_cold (CI of commit 71a1a98, schematic) made 11 and 7 errors at -3000 and
+3000 ppm with the rclk frequency right (residual -0.32 and +0.19 %). The same burst at +3000 ppm,
code 12 from the search in each, was run four ways in scratch runs of the acquire deck
(whole macro, extracted pump, ff_cold):

| step cap | device bypass | errors, 160-240 UI | lock (UI) |
|---|---|---|---|
| 0.2 ns | on | 7 | 228 |
| 0.2 ns | off | 14 | 237 |
| 0.1 ns | on | 0 | 15 |
| 0.05 ns | on | 0 | 15 |

At 0.2 ns the sampling clock's rising edge fell 0.36 to 0.63 UI after the receiver's last crossing,
with at least 251 mV of differential signal at the edge, yet the data sampler's decision disagreed
with the sign of its input 4 times in 100 bits and the retiming flop missed 3 times. At 0.1 ns the
edge fell 0.40 to 0.66 UI after the crossing (290 mV at least) and every decision was right, as
at 0.05 ns (0.38 to 0.67 UI, 291 mV), so 0.1 ns is converged for the decisions.
Cause: at ff, -40 C, the StrongARM latch and the kit flops regenerate in a few tens of ps, and a
0.2 ns cap resolves those edges, and the receiver's output (251 mV at the edge against 290 mV), too
coarsely. The eye and the loop are not the
cause: the phase and the frequency agree between the two runs.
Fix: the whole-macro transients and the acquire and wake benches' search run at a 0.1 ns cap
(tools/macro.py, MACRO). Device bypass is not the cause: at 0.2 ns with bypass off the sampler
misread 10 bits in 100, and that run was slower than the one at 0.1 ns with bypass on.
