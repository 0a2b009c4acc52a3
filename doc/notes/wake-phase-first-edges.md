# Wake bench: no figure at ss_hot, worst phase taken during the V-to-I's start

Seen: in the CI run of commit 877f3fa the wake bench ended at ss_hot with "the edges hold no common
phase on the bit grid" and printed no figure. The nominal wake had already run, but its errors
were lost with the rest, because the bench printed nothing until the worst wake was judged.

Cause: the worst phase was taken from the data sampler's first two clock edges from half a bit
after enable, and those edges come while the V-to-I starts. After one edge at enable the ring
gives none until 5.6 UI (tt) or 7.1 UI (ss_hot), and then runs with vi_fb near twice its settled
value (1.68 V against 0.79 V at tt, 1.47 V against 0.75 V at ss_hot) until about 10 UI. In the
ss_hot run below the two edges fell at 7.06 and 7.57 UI, half a UI apart on the bit grid, so they
had no common phase. At tt they fell 0.26 UI apart and gave a phase, but of a clock running about
four times fast. The
worst wake's retry loop (doc/notes/wake-worst-phase.md) chased that phase from the worst wake
itself, and could take three worst wakes.

These figures come from scratch reruns, to 0.6 us with vi_fb and the clocks saved, of the wake
decks that the tt and ss_hot runs in the table below wrote (VCO and pump extracted). The old
bench's phase step, applied to the ss_hot rerun, fails with the same message.

Fix (commit 4560ce2):
- The code, held_v and held_move_mv are printed as each is measured, and errors_nominal and
  wake_ui_nominal as soon as the nominal wake is judged, so they stand when a later step fails.
  A phase that cannot be set fails the bench after them.
- The worst phase is taken from the nominal wake's data clock from 20 UI after enable, once I_vi
  has settled (173 ns at most on the extracted VCO), as the first edge of a straight line through
  eight edges (tools/phase.py, settled_edge). The loop has locked there, so the worst wake's
  burst is delayed by about half a UI. The ring's first edges after enable do not depend on the
  line (the two wakes' edges agreed within 0.03 UI up to 9.6 UI at tt), so the two wakes bring the
  settled clock out about half a UI apart on the eye. At tt the nominal wake's data clock sampled
  0.48 UI from its crossings at 10.6 UI and the worst wake's 0.03 UI from its own.
- The worst wake runs once. A sweep over four phases of one UI would bring one start within an
  eighth of a UI of the crossings, but it needs three more wakes; the settled clock needs none.
- The second burst runs to 114 UI after its start (the window to 100 UI, then the error counter's
  12 bits of latency and two bits of margin), in place of 162 UI. The first burst keeps its 160 bits
  of preamble, the acquisition's lock point, and ends with K28.5 and one data byte in place of two.
- The lock transient saves every node for the hand-over, but its start time stores only its last
  nanosecond (11 points). The power-down stores every node from its start, because the hand-over
  check reads its first values (about 5,000 points at the 20 ns cap).

Result and cost (`signoff sim` wake, +3000 ppm, VCO and pump extracted, CPU seconds of the bench's
own process as it prints them, with two to eight other simulations on the machine):

| corner | run | errors nominal / worst | wake UI nominal / worst | worst shift | search | lock | power-down | wakes | total |
|---|---|---|---|---|---|---|---|---|---|
| tt | commit 1279ff8 | 0 / 0 | 12 / 13 | 0.488 UI | 158 s | 735 s | 94 s | 394 + 364 s | 29 min |
| ss_hot | before 4560ce2 | 0 / 0 | 15 / 12 | 0.580 UI | 260 s | 676 s | 77 s | 345 + 397 s | 29 min |
| ss_cold | commit 4560ce2 | 24 / 21 | none / none | 0.597 UI | 147 s | 677 s | 82 s | 398 + 400 s | 28 min |

Commit 1279ff8 holds the bench of commit 4560ce2. The run marked "before 4560ce2" was made on the
working tree just before that commit, which differs from it in the settled edge's guard (0.25 of a
period in place of 0.35 and the interval check) and in a diagnostic figure since dropped; a tt run
on that working tree gave the same figures as the tt run above, in 34 minutes under a heavier load.
The ss_cold wakes made no error-free run of bits before 100 UI because the first burst does not
lock there (the acquire row). The nominal wake's data clock was not locked at 20 UI either: it ran with a period
of about 1.25 UI and slipped a bit every four periods (scratch rerun of its nominal wake deck, as
above), so the worst phase was set on the clock's own period.

The bench now simulates 4.6 us of the running macro in place of 5.7 us with one worst wake and
9.1 us with three. The lock transient is the largest part, and the plan's 15 CPU minutes a run is
not reached on the present ctrl cell.
