# Control voltage walks on an enabled idle line

Seen (local .ci/run of commit c3ca3aa on a clean clone, wake bench): after the first burst locks, the
line idles at 0 V differential for 10 us with the macro enabled; at en's fall the voltage on C_lf
was 1.002 V at tt, where the loop locks near 0.80 V (0.7998 V in a scratch run of the same bench
with the idle cut to 0.3 us and the power-down to 3 us, whose wake was error-free from 21 UI), and
the wake that follows counted 26 errors. At ss_hot it held 0.72 V and the
wake was error-free (0 errors, wake at 21 UI); at ff_hot 0.93 V (16 errors); at ss_cold the first
burst does not lock (acquire row). Over the 100 us power-down the held voltage moved less than
0.4 mV at every corner (held_move_mv), so the walk happens while enabled, not in the hold.
Size: 0.2 V in 10 us on 22 pF is a net 0.44 uA, a quarter of the pump current: the detector pumps on
a line that carries no transitions.
Cause: not yet established. The receiver's output on an idle line is 0 V differential, so each
sampler resolves from its own imbalance each cycle; if the data and edge samplers then disagree
from cycle to cycle, the transition gate sees transitions that are not on the line (design review,
R6; second plan review, case 1).
Fix: the integration contract now lowers en within 16 UI of a burst's last bit (vitaclock
architecture, section 2), and the wake bench idles exactly that long: at tt C_lf held 0.7927 V as en
fell and both wakes were error-free, the nominal from 21 UI and the worst phase from 23 UI
(`signoff sim` wake at tt, schematic). The walk rate on a longer
idle is recorded by `make idle_walk` (doc/idle-walk.md): +21.2 mV/us at tt without mismatch over
1.5 us of idle after lock (schematic), close to the 22 mV/us of the first cut's review, and -3.0 to
+19.0 mV/us over 10 mismatch samples. A detector gate or squelch that stops the pump on an idle
line is still open (pending row review2_idle_represet).
