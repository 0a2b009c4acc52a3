# CI time: the second whole run did not finish in two hours

Seen: the CI run of the submission after commit 860a1e5 (clean clone, 8 cores) did not finish
within CI's 7,200 s; it printed no verdict.
Cause: about 560 minutes of one core in all. Each of the 27 command-bench runs (acquire 10, trim 12,
wake 5) ran its own trim search, about 8 minutes each (seven 2.6 us windows of the VCO alone at a
100 ps step cap), though the search runs at 1.8 V and 27 C and so depends on the process alone:
ss_cold and ss_hot, and every supply, temperature and rate of one corner, made the same simulation.
The five wake transients each hold about 13 us of a running ring (first burst, 10 us of enabled
idle) at 2.5 to 3 minutes of one core a simulated microsecond, and started behind the searches.
Fix:
- The search's result was kept in build/trim_search/ under a key, so that one run of each process
  simulated it and the others read it. That store was a cache and is gone
  (doc/notes/search-store.md); see the second part below.
- Every simulation uses ngspice's KLU solver ([spice] options): a 0.6 us whole-macro transient at
  tt took 59 s with KLU and 86 s with the default solver, run side by side; one VCO-alone count
  window 60 s in place of 70 s. At tt the searched code (33), the trim figures (residue +0.069 %,
  drift -10.939 % at 1.62 V, -40 C) and the acquisition (0 errors at both rates) came out as before
  (sim trim and sim acquire, commit 103ba09).
- The wake bench at a 5 ns cap made wrong figures and its ff_cold run alone would have run past
  the limit (doc/notes/wake-step-cap.md); it now runs in three transients handing the state on.
Result: the local .ci/run of commit c3ca3aa on a clean clone (8 cores, empty HOME) finished in
3,633 s with SIGNOFF OPEN: the acquire runs first (about 16 minutes), then trim, offset, sleep and
stability, and the five wake runs from 16 to 60 minutes; the ff_cold wake run was the last to end.
The 30-minute aim is not met. The command benches' runs spanned 281 minutes in all (their spans hold
the waits for a search, so the work is somewhat less); on a machine of 2 cores the same work would
take over two hours, past CI's limit.

## Second fix: every run its own short search

Each run now searches for itself from windows of 16 clock periods with the gate count computed
from the frequency (doc/notes/search-store.md); the trim bench sweeps supply and temperature itself
(three runs in place of twelve); the wake bench idles 16 UI in place of 10 us and wakes twice from
one held state. Single runs through `signoff sim` (schematic), each with one other simulation
beside it on the shared machine:

| bench | wall time | of which the search |
|---|---|---|
| trim | 5.2 min (tt), 6.5 min (ss_hot), 7.0 min (ff_hot) | about 2.5 min (seven windows, converged step setting) |
| acquire, tt, +3000 ppm | 7.8 min | about 2 min (seven windows at 0.2 ns) |
| wake, tt | 14.2 min | about 2 min |

The wake bench runs its worst wake again when the data clock missed the preamble's crossings
(at most three worst wakes, about 4 minutes each); at tt one was enough. With 10 acquire, 5 wake
and 3 trim runs the command benches take about 170 minutes of one core, and the decks about 20
more, so eight cores can finish the whole run in well under an hour if signoff starts the wake
runs within the first half hour. The whole CI run was not made with these benches.

The whole CI run of commit 71a1a98 (clean clone, 8 cores, with `make crossed` running two
simulations beside it for its last 45 minutes) took 3,612 s and ended in SIGNOFF FAIL: the trim
bench passed its 30-minute limit at tt and ff_hot (doc/notes/trim-search-decode-time.md). Signoff
ran the ten acquire runs first, about 15 minutes, then trim, wake and the decks; the wake runs took
about 25 to 40 minutes each and the planted fault 4 s.

After the fix, the clean-clone CI run of commit c480126 ended in SIGNOFF OPEN in 2,838 s, with
`make crossed` running two simulations beside it for its first 35 minutes.

## Third: the drawn VCO's extraction

Seen: with the VCO's extracted netlist in the macro benches, one `signoff sim` acquire run at tt
took 34 minutes (trim search 9 minutes, from 05:43 to 06:17 with about eight other simulations on
the machine), where the schematic's took about 17 (the converged-step record of that time, macro
setting, since replaced by doc/records/step_convergence.md).
Cause: Magic writes each finger of the VCO's unit arrays as a device of its own, 576 MOS lines where
the cell has 126, and the device models take the time: the VCO-alone windows of the search ran
three times slower.
Fix: `make layout` merges the extraction's parallel fingers into one instance each with m
(tools/merge_fingers.py; fingers on the same nets with the same size and diffusion areas), and
signoff/vitaclock.toml gives that netlist as the VCO's extracted view, which signoff matches
against the schematic. The block's stability row reads the same 61.04 deg on both netlists
(`signoff run` of signoff/vco.toml and of a scratch copy with the merged netlist). The same acquire
run at tt then took 20 minutes (search 3 minutes) under a similar load, with the same code (30),
0 errors and lock at 11 to 12 UI at both rates (`signoff sim` acquire, cells and layout as in
commit d0ddb7d for both runs).
