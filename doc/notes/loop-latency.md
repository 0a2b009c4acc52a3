# Loop latency: the phase dithers over 0.4 UI after lock

Seen: in the acquisitions at tt (first cut), the recovered clock's phase against the line wandered
between 0.41 and 0.85 UI from 100 to 240 UI, against the plan's eye budget of 0.41 UI a side.
Cause: the delay from an edge sample to a change of the VCO's frequency is about 2.5 to 3 bits:
1.5 bits in the detector's pipeline, about 0.36 bit in R_lf with vctrl's capacitance (57 fF read
from the relaxation after a pump pulse), about 0.6 bit in the V-to-I (unity-gain frequency 21 to 33
MHz at tt against the plan's 50 MHz), so the late swing (L + 1/2)(step) is near 0.2 UI.
Fix: the detector's pump pulse now comes from gates on the data latch and two rising-edge flops,
so it starts just after clk rising n+1 and its centre is about 1.05 bits after the edge sample (was
1.5); the pump current is I_vi/10 and R_lf 31.5 kOhm (k*R_lf/R_vi still 7 %), which halves the
vctrl pole and doubles the integral slew to 0.1 %/bit, the plan's faster integral path. In a plain
deck at tt, -3000 ppm, code 33, 0.2 ns step cap, the phase's spread over 100-240 UI fell from
0.099 to 0.076 UI (standard deviation) and the lock from 28 to 21 UI, with no error in 160-240 UI.
The V-to-I's bandwidth stays open (doc/notes/vco-vi-phase-margin.md).
