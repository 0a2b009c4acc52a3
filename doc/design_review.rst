Second review of the plan
=========================

Cases found by reading the plan and the specification (nothing was simulated by that review), as
they stand against the first-cut circuit. Each entry says what the case is, whether it held for
the plan, and its state in the project.

1. Control voltage drifts on an enabled, idle line
--------------------------------------------------

The case holds for the plan. With en=1 and warm=1 the detector does not pump on an idle line, so
C_lf floats on its leakage for as long as the line idles: at the plan's 1.5 nA into the cap-low
19.6 pF that is about 150 mV in 2 ms, some 15 % in frequency, beyond the 7 % proportional step
that bounds pull-in without a frequency detector. In silicon, noise at 0 V differential also toggles
the data sampler, and a pump mismatch then walks vctrl. A short power-down keeps the bad voltage,
and warm=1 prevents a preset. The wake bench idles only 10 us with noiseless devices, so it cannot
show this.

The ctrl logic already presets on any clear of warm while enabled (rst_n low clears warm
asynchronously; with en=1 the macro re-enters FIRST and presets for 16 VCO cycles), so the fix is
in the integration contract: the system pulses rst_n as the next burst begins whenever the line
has idled with the macro enabled for longer than 10 us (README, Integration). The hold droop
measured in a scratch run at ff_hot (about 12 pA into C_lf with the switches off) is far under the
plan's 1.5 nA budget, but the leakage through the pump's off switches while enabled and the
noise-driven walk are not simulated, so the 10 us limit stays as the case suggests.

Since then the wake bench, now at the 0.2 ns step cap where the circuit moves, has shown a walk
within its 10 us of idle even with noiseless devices: the voltage on C_lf went from about 0.80 V at
lock to 1.00 V at tt, and to 0.93-0.94 V at the ff corners, so the detector pumps on the idle line
(CI, commit c3ca3aa; doc/notes/idle-line-walk.md, cause not yet established). The contract's 10 us
does not cover that walk.

State: still open. Contract written; the walk in 10 us is listed with the wake row; the bench that
shows a re-preset after a long idle is not built (pending row review2_idle_represet).

2. Wake can stall past 40 bits when the data sampler starts on the preamble's edges
-------------------------------------------------------------------------------------

The case holds for the plan. After a short power-down the held frequency is right, but the phase
is arbitrary; if the data sampler's rising edges fall within about +-0.11 ns of the preamble's
crossings, a sampler with the budgeted 18 mV of offset reads the same value on both edges, D equals
Dp, and the transition-gated detector pumps neither way. At a frequency error of 0.05 % the phase
drifts across that zone in up to 45 bits, past the wake budget. The wake bench tries one start
phase and no mismatch.

State: still open. The suggested fix (for about 24 VCO cycles after each enable, pump up whenever
D equals Dp, which a settled receiver on the alternating preamble gives only at this phase) and a
wake bench swept over start phase with sampler offset are listed as pending
(review2_wake_dead_zone).
