# Wake bench: the worst phase taken from pulled clock edges

Seen (`signoff sim` wake at tt, schematic): the worst wake's burst was shifted so that the
receiver's output crossings of the preamble would land on the data sampler's first four clock edges
from one bit after enable, as measured on the nominal wake. Measured the same way on the worst wake,
the clock missed the crossings by -0.093 UI (shift 0.448 UI). Correcting the shift from the worst
wake itself did not converge: 0.355 UI missed by +0.084 UI, and 0.439 UI by -0.072 UI. Every one of
these wakes was error-free from 21 UI.

Cause: over its first four edges the clock is already moved by the loop, and by how much depends on
where the line's transitions fall, so a phase taken from those edges is not the phase that the ring
brings out of the power-down.

Fix: the phase is taken from the data sampler's first two clock edges from half a bit after enable
(benches/wake.py), and the bench prints the worst wake's miss (worst_miss_ui), corrects the shift
from it at most twice, and fails when the miss stays beyond 0.02 UI, so that a worst wake that did
not sample on the crossings cannot pass as the worst phase.
With this fix the worst wake at tt missed the crossings by -0.004 UI at a shift of 0.399 UI on its
first run, and was error-free from 23 UI (the nominal wake from 21 UI).

Replaced: at ss_hot those two edges came half a UI apart while I_vi started, and the worst phase is now taken from the nominal wake's settled clock (doc/notes/wake-phase-first-edges.md).
