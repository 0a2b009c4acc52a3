# Wake bench: the power-down alone would take most of CI's time

Seen: in the first whole CI run (clean clone, 8 cores busy), the wake runs started 36 to 40 minutes
in; 25 minutes later the tt run's transient had reached 3.5 us of its 113 us, at under 0.3 us of
simulated time a minute; the run as a whole was heading past CI's two hours.
Cause: the whole-macro step cap of 0.2 ns (doc/notes/step-cap-retiming.md) holds in the 100 us of
power-down too, where nothing moves: 500,000 steps of the whole netlist.
Fix: the wake bench runs at a 5 ns cap, so that the circuit's own edges (the ring's, about one
in every nanosecond) set the step while it runs and the power-down takes large steps. A first try
at 1 ns ran its moving part at about 0.4 us of simulated time a minute on an otherwise idle
machine, and would have added 100,000 steps for the power-down. Its figures are coarser than the other
whole-macro benches' (at 0.3 ns the retiming flops already dropped an occasional bit), so an error
that the wake bench counts may be the simulator's; a wake bench in three transients (lock and idle, power-
down, wake), handing the state on, would keep 0.2 ns where the circuit moves. It is listed as
pending (wake_state_handoff).
