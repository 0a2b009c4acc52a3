# Trim search: 45 minutes a search on the whole macro

Seen: one 2.96 us count window of the whole macro in test mode took over 6 minutes of ngspice time
(0.5 us took 554 s with a 20 ps step cap; 25,000 time points at 22 ms each).
Cause: about 700 transistors (the kit cells of ctrl and bbpd are 440 of them) evaluated at each of
three Newton iterations a time point; seven windows a search, 27 searches in CI.
Fix: the search runs on the VCO alone (bias, filter, pump and VCO, the control pins that test mode
sets driven by kit buffers), as the plan asks; the trim bench also checks the whole macro's
production pin sequence (en=0, test=1) over 0.42 us. Each window now covers 16 clock periods and
the gate count is computed from their frequency (doc/notes/search-store.md). The trim bench's
search runs at a 50 ps cap with device bypass off, the acquire and wake benches' at the macro's
0.2 ns with bypass on (doc/notes/step-cap-frequency.md).
