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

## Fourth: the budget on a slower day

Seen: the clean-clone CI run of commit 3969f52 (8 cores, empty HOME, nothing else running) took
2,929 s, and its runs, as `.ci/run` prints them from signoff's logs, add up to 303.9 minutes of one
core over 94 runs, the longest 26.0 (the wake at ff_cold), against the 200-minute budget and the
30-minute limit on a run:

| bench | runs | minutes |
|---|---|---|
| vitaclock acquire | 10 | 146.4 |
| vitaclock wake | 5 | 102.5 |
| vitaclock trim | 3 | 23.1 |
| vitaclock sleep | 3 | 16.8 |
| vitaclock offset | 30 | 11.2 |
| vco stability | 5 | 1.4 |
| vitaclock fault ota_output_mirror | 12 | 1.0 |
| the rest (stability, DRC, cells, the pump's fault), by difference | 26 | 1.5 |

The CI run of commit 3aa4b91 gave 148.8 minutes, longest 15.9, and 1,525 s. Between the two only
records, documents and the Makefile's extraction folder changed; the merged VCO netlist that the
benches read is the same but for its comment line, and the figures came out the same (acquire 33
errors at ss_cold, trim_drift -18.687 %, wake 21 errors). The wake bench's own CPU times (the ngspice
process's) add up to the same minutes as its run times, so the runs were not waiting: each did the
same work more slowly. One ring point (tt, 1.8 V, 27 C, 260 ns at a 20 ps cap) took 63 s through
the ring bench at 03:05 and 37 s as a bare ngspice run at 05:25 on the same machine, alone both times, and eight copies at once took 1.28
times as long as one.
A second clean-clone run, of commit 5274a94 (record scripts and documents changed since 3969f52),
took 2,911 s and 285.0 minutes, with the same figures; its longest run, the wake at ff_cold, took
29.5 minutes, half a minute inside the limit on a run.
Cause: the speed of the machine that each run had, of the same kind, which differed by about a factor
of 2 between the two runs.
Fix: none in this round. The budget is met only on the faster machine, so the benches' cost has to
come down by about a third before it holds on a slow day: the acquire runs at ff_cold (21 minutes
each) and the wake runs (18 to 26) are the places to look.
