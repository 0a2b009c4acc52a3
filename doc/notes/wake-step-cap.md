# Wake bench: step cap and power-down

Seen (first whole CI run, commit b87ffa0): at the 0.2 ns step cap of the other whole-macro benches,
the wake runs' 113 us transient was heading past CI's two hours; the tt run had reached 3.5 us after
25 minutes. A 2 us power-down at 0.2 ns took 142 s of one core (11,100 steps at three Newton
iterations, scratch run at tt and ff_cold, commit c68c7d6): the 100 us of power-down alone would
take two hours.

First fix, wrong: one transient at a 5 ns cap (commit ddc6624), on the reasoning that the ring's
edges would set the step while it runs. Seen in the second CI run (commit c68c7d6): every corner
counted 28 to 30 errors of 60 with no error-free run of bits before 98 UI, and the ff_cold run had
simulated 4 us after 26 minutes (8.1 Newton iterations a step, 2.7 times tt's steps) and would have
run past the CI limit alone. A scratch run of the same deck at tt showed why the errors: at a 5 ns
cap the simulated ring ran at 73.5 MHz (74 rising edges in 1 us), far outside the loop's 7 % pull-in,
so those figures were the simulator's, not the circuit's.

Fix: the transients hand the state on (benches/wake.py): the first burst and the enabled idle at
0.2 ns to 0.1 us after en falls; the power-down at a 20 ns cap, where only the held control voltage
moves, to 0.1 us before en rises; each wake at 0.2 ns. Each starts from the node voltages that the
last one ended on (.ic on every circuit node; the models' internal body nodes are set again by the
operating point under those .ic). Each hand-over lies 0.1 us away from an edge of en, where the
circuit is settled. The wake at the nominal phase and the wake at the worst phase both start from
the power-down's end, so the held state is simulated once for both.

Met on the way: the first try of the hand-over stopped in the power-down's operating point ("Too
many iterations without convergence"), after ngspice warned that its KLU solver cannot hold by .ic
a node whose only element is a voltage source (the bench's source nodes, en_src and the like).
Fix: the .ic lines leave out the nodes of the deck's own voltage sources, whose values the sources
set (tools/macro.py, ic_lines). Since commit 514d328 the bench also fails when a later transient's
first values of C_lf and vctrl are more than 1 mV from the last one's end, so a hand-over that did
not take cannot pass as a wake.
