# Trim search: a stored result is a cache

Seen (vitaclock design review, C3): build/trim_search kept one run's search for the other runs of
its process, under a key made from the search deck, its included files and the search code. A
figure of one bench then came from another bench's simulation, which the rules of the project do
not allow, and a run's figure depended on which run of its process had started first.

Cause: the search counted rclk edges over the whole 2.56 us gate, seven windows of about 60 s of one
core each at a 100 ps cap. 27 searches a CI run were too slow, so the store was added to run three.

Fix: the store, its key and lock, and their test are gone. Every run searches for itself and writes
no result for another run. Each window now runs the VCO alone for 16 clock periods after 100 ns of
settling (the transient stops at 440 ns, enough for 16 periods above 50 MHz; a slower ring fails
the run), and the count that the trim logic would make over the gate is computed from the
window's frequency as the number of whole periods in 2.56 us (tools/search.py). In a scratch run
of the VCO alone at code 33 (schematic, tt, 1.8 V, 27 C) the frequency over periods 4-8, 8-16,
16-32 and 32-64 after the clamp's release agreed within 0.015 %, so the short window reads the
same frequency as the gate. A search of seven windows took about 2.5 minutes at the converged step
setting (`signoff sim` trim at tt) and about 2 minutes at the macro's step setting (acquire at tt),
against about 8 minutes for the whole gates at 100 ps.
