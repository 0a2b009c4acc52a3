# Re-preset record: a hand-over in the middle of a lock moved vctrl

Seen: the first version of the re-preset record ran the lock and the enabled idle as one transient
and the second burst as another, started from the first one's node voltages (.ic) as the wake bench
does. Both samples failed the hand-over check: vctrl started at 0.7896 V against the 0.7330 V the
lock ended on (nominal), and C_lf at 0.8061 V against 0.8033 V (seed 10) (`make idle_represet`,
cells of commit 8d60e7a).
Cause: with the loop running, vctrl carries the pump's current through R_lf at the instant of the
hand-over, and the operating point under the .ic lines does not reproduce the pump's state, so the
proportional path's voltage is lost. The wake bench hands over only with the macro off or just
after en rises, where no pump current flows.
Fix: the record runs lock, idle and second burst in one transient (benches/idle_represet.py).
