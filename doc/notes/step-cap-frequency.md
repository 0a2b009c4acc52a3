# The ring's simulated frequency depends on the step cap and on device bypass

Seen: the VCO alone at code 33, tt, 1.8 V, 27 C, mid-range, over 1.05 us (edges 5 to 95), with
device bypass on: 99.52 MHz with a 50 ps step cap, 99.08 MHz at 100 ps, 97.56 MHz at 0.3 ns,
97.02 MHz at 1 ns. The search and the free-running figures then used 100 ps, about 0.9 % under the
converged value, which is most of the residue row's margin.

Scratch runs of the same VCO-alone deck after the loop and DAC changes (schematic, tt, code 33,
frequency over periods 16 to 32 after the clamp's release):

| device bypass | reltol | 200 ps | 100 ps | 50 ps | 25 ps |
|---|---|---|---|---|---|
| on | 1e-3 | | 100.08 MHz | 100.47 MHz | |
| on | 1e-4 | 99.62 MHz | 99.83 MHz | | |
| off | 1e-3 | 99.44 MHz | 99.92 MHz | 99.99 MHz | 100.00 MHz |
| off | 1e-4 | 99.61 MHz | 99.84 MHz | | |

Cause: with bypass on, ngspice skips device evaluations whose terminal voltages moved less than
its tolerances, and the skipped edges shift the ring's period by an amount that does not shrink
steadily with the cap. With bypass off the frequency converges with the cap. A tighter reltol did
not converge it at 100 ps.

Fix: the trim rows' search and figures run with bypass off at a 50 ps cap (tools/macro.py,
CONVERGED), and the trim bench halves the cap once at the searched code and fails when the
frequency moves by 0.1 % or more (`signoff sim` trim, schematic: 0.013 % at tt, 0.021 % at ss_hot,
0.002 % at ff_hot). The whole-macro transients keep 0.2 ns with bypass on (0.3 ns dropped bits in
the kit flops, doc/notes/step-cap-retiming.md), and the acquire and wake benches search at that
setting, so that the code they hand the macro carries no error that the circuit does not have.

At tt the macro's setting read code 34 at 100.34 MHz (the searches of `signoff sim` acquire and
wake at tt), where the converged search of the trim run counted 258 at code 34 (at least
100.78 MHz). The macro's step reads the ring 0.4 % or more slow there, and its search picks code 34
in place of 33.
