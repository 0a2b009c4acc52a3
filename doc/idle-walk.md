# Control voltage walk on an enabled idle line

The loop walks when the macro stays enabled on an idle line (0 V differential), because the
samplers then decide on kickback, offset and noise and the detector still pumps. The walk rate
below is the least-squares slope of the voltage on C_lf from 0.2 us into the idle to its end
(1.5 us of idle), after the macro has locked from the field condition on a burst of 100 preamble
bits and two 8b/10b bytes. Each sample searches its own trim code at the macro's step setting
(0.2 ns cap, device bypass on). Mismatch samples use the kit's mismatch switch (MC_MM_SWITCH) with
`.option seed` 1 to 10. All figures are schematic, tt, 1.8 V, 27 C, on the cells of commit b4d0e3b (the first-cut DAC and pump, before the trim DAC of 0.5/2 um units and the pump units moved into the VCO).

The record is made by `make idle_walk` (benches/idle_walk.py), which runs every sample and writes
this table. The figures here come from four invocations of the same script on a shared machine
(`benches/idle_walk.py 1 0`, `1 1 2 3 4 5`, `1 6 7 8` and `1 9 10`, one sample at a time), whose
tables are merged below as they were printed.

| sample | code | lock errors (bits 80-130) | C_lf at idle start (V) | walk (mV/us) |
|---|---|---|---|---|
| nominal | 34 | 0 | 0.7870 | +21.15 |
| seed 1 | 41 | 0 | 0.7795 | +6.32 |
| seed 2 | 39 | 0 | 0.7595 | -0.84 |
| seed 3 | 27 | 3 | 0.8258 | -3.00 |
| seed 4 | 33 | 0 | 0.7979 | +3.81 |
| seed 5 | 35 | 3 | 0.7547 | +0.03 |
| seed 6 | 41 | 7 | 0.7870 | +1.59 |
| seed 7 | 42 | 0 | 0.7847 | +12.79 |
| seed 8 | 34 | 5 | 0.8021 | +2.95 |
| seed 9 | 38 | 0 | 0.7457 | -2.44 |
| seed 10 | 38 | 0 | 0.7474 | +18.98 |

Over the ten mismatch samples the walk runs from -3.00 to +18.98 mV/us, with a mean of +4.02 mV/us
and a standard deviation of 7.02 mV/us. The nominal run, with no offset at all, walks fastest,
because its decisions follow the receiver's kickback pattern. With mismatch, the samplers'
offsets decide instead and the walk varies from part to part in size and sign, as the first cut's
review expected. Note that four samples (seeds 3, 5, 6 and 8) still made 3 to 7 errors over bits
80 to 130 of the short burst, so they entered the idle not fully settled. At +21 mV/us, the 16 UI
of enabled idle that the integration contract allows move C_lf by about 3 mV.
