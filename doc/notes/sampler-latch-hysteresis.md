# Sampler: 14 mV of hysteresis from the latch's load

Seen: in the offset bench the decision switched at about +-14 mV going up and down, while the
receiver's outputs tracked the input.
Cause: the NAND latch's inputs loaded the StrongARM outputs with a gate capacitance that depended on
the held state, so the last decision biased the next.
Fix: two minimum inverters between each StrongARM output and the latch, so both outputs see the same
load every cycle; up and down switching points now differ by one ramp step (1 mV).
