# vitaclock

vitaclock is a 100 Mb/s reference-less clock and data recovery hard macro on SKY130 (sky130A) for a
microcontroller's wired serial port. It takes 8b/10b-coded NRZ bursts that open with an alternating
preamble, and returns a recovered 100 MHz clock and the retimed data. It runs from 1.62 to 1.98 V
over -40 to 85 C, with no reference clock in mission mode: a ring oscillator trimmed once in
production at 1.8 V and 27 C. The loop is an Alexander bang-bang phase detector in a type-2
charge-pump loop whose proportional step (7 %) and integral slew (0.1 % a bit) are ratios of like
components, so they hold over process, supply and temperature.

This is the first cut of the whole circuit in transistors (schematic level, hand-written SPICE);
no block is drawn yet.

## Block diagram

```
 rxp,rxn --> RX --+--> SAMPLER (data, clk rising) --> BBPD (kit cells) --up/dn--> CP --> LF --vctrl--+
 (50 ohm a leg)   +--> SAMPLER (edge, clk falling) -->   | dout, rclk          ^ icp_ref  hold/preset |
                                                          v                     |                    v
 ibias --> BIAS --> RX tail, OTA tail                   retimed data            +-- VCO: V-to-I (OTA + R_vi)
 en, rst_n, test --> CTRL (kit cells): vco_on, rx_on, preset, hold, clamp          x trim DAC --> 5-stage
 trim[5:0] --------------------------------------------------------------->       starved ring --> clk, clkb
```

| cell | file | what it is |
|---|---|---|
| bias | cells/bias.spice | ibias diode, gated mirrors to the receiver and the OTA |
| rx | cells/rx.spice | resistively loaded NMOS pair, gain about 3.7, 40 uA |
| sampler | cells/sampler.spice | StrongARM with SR latch, used twice (data on clk rising, edge on clk falling) |
| bbpd | cells/bbpd.spice | transition-gated Alexander detector, retimers, pump flops, rclk and dout (kit cells) |
| cp | cells/cp.spice | switched up/down currents mirrored 1:1 from icp_ref, dummy branch held by a follower |
| lf | cells/lf.spice | R_lf 31.5 kOhm, C_lf 22 pF MIM, hold and preset switches, TC-compensated vmid divider |
| vco | cells/vco.spice | OTA V-to-I (I_vi = vctrl/R_vi), 6-bit trim DAC, clamped five-stage starved ring, clock buffers, icp_ref = I_vi/10 |
| ctrl | cells/ctrl.spice | mode decode, clamp sequencing, 16-cycle preset counter and warm flop (kit cells) |
| vitaclock | cells/vitaclock.spice | the top subcircuit, included by the benches |

The trim-search logic (tck, tcode[5:0], tdone), the layout, the real-number model, the datasheet
and the production trim procedure are not built yet; `signoff/pending` lists them.

## Results

All figures are schematic (transistor netlists with junction areas and estimated wire loads, no
layout), from the benches in `benches/` through `signoff`. Each names its run.

Runs named `CI` are the whole `signoff run` of `.ci/run` on a clean clone of commit c3ca3aa (8
cores, empty HOME; later commits changed only documents, the pending list's reasons and a comment
of the configuration). A second clean-clone run, of commit 514d328 (the wake bench's hand-over
checks added), gave the same figures, SIGNOFF OPEN, in 4,269 s with a scratch run beside it. The
table that CI prints is the full record, every corner.

| row (limit) | figure | corner | source | run |
|---|---|---|---|---|
| function_tt (0 errors, +-3000 ppm) | 0 errors, lock at 23 UI (+3000 ppm); 0 errors, lock at 21 UI (-3000 ppm) | tt | schematic | CI |
| acquire (0 errors, every corner) | 0 errors at tt and ss_hot (both offsets); 34 / 31 errors at ss_cold (-3000 / +3000 ppm, residual -20.9 / -21.5 %); 5 / 7 at ff_cold; 17 / 15 at ff_hot (residual -7.7 / -4.4 %); not met | all | schematic | CI |
| power (1.2 mW) | 0.372 mW locked on data, +3000 ppm | tt | schematic | CI |
| residual frequency error at 160 UI | +0.24 % (+3000 ppm), -0.42 % (-3000 ppm) | tt | schematic | CI |
| trim_residue (+-1.5 %) | +0.07 % (tt, code 33); -0.78 % (ff_hot, code 8); -1.78 % (ss_hot, code 63, end of range), not met | tt, ff_hot, ss_hot | schematic | CI |
| trim_drift (+-5 %) | +0.73 to -10.9 % (tt); -0.13 to -9.86 % (ff_hot); -0.98 to -20.3 % (ss_hot); not met | 1.62-1.98 V, -40 and 85 C | schematic | CI |
| sleep (5 uA at 85 C) | worst of five ring phases: 0.79 uA (ss_hot), 0.48 uA (ff_hot), 0.07 uA (tt) | 85 C | schematic | CI |
| stability (60 deg) | 67.8 to 74.7 deg at the five corners | all | schematic | CI |
| offset_data (+-25 mV, mean +- 3 sigma) | -7.98 to 8.22 mV, 30 samples | tt | schematic | CI |
| offset_edge (+-25 mV, mean +- 3 sigma) | -8.61 to 8.75 mV, 30 samples | tt | schematic | CI |
| wake (0 errors 40-100 UI after enable) | 0 errors, wake at 21 UI at ss_hot; 26 errors at tt and ss_cold, 17 at ff_cold, 16 at ff_hot; not met: the control voltage walks during the 10 us enabled idle (0.80 to 1.00 V at tt; doc/notes/idle-line-walk.md) | all | schematic | CI |
| model_lock, jitter rows, logic and flow rows | not built | | | |

First-cut figures of the blocks (scratch runs, not benches): receiver gain 3.66 and bandwidth 370
MHz at tt (316 MHz at ss_hot); sampler clock-to-q 0.35-0.47 ns at tt, 0.70-0.86 ns at ss_cold with
4 mV in; VCO 100.3 MHz at code 32 and mid-range, LSB about 1 %, range -32 % to +30 % (tt);
V-to-I unity-gain frequency 21-33 MHz at tt, short of the plan's 50 MHz; vmid +512 ppm/K from 27
to 85 C.

Rows that are not met, and parts not built, stand in `signoff/pending` with their reasons; CI prints
that list.

CI time on 8 cores: 3,633 s for the run of commit c3ca3aa on a clean clone (SIGNOFF OPEN); the
30-minute aim is not met. Since then every command-bench run makes its own trim search from short
windows (doc/notes/search-store.md), the trim bench sweeps supply and temperature itself (three runs
in place of twelve), and the wake bench idles 16 UI in place of 10 us and wakes twice; the trim,
wake and acquire figures above come from the benches before that change. Timings of single runs
are in doc/notes/ci-time.md.

## Integration

- Pins as in the port table of the plan: rxp/rxn 200 mV pp differential around 1.2 V from 50 ohm
  a leg; ibias 10 uA into the pin (zero TC, on in power-down); en, rst_n, test and trim[5:0] are
  1.8 V CMOS; dout and rclk each drive a flop input and 20 fF.
- After power-up, and after any power-down longer than the retention time t_ret (at least 100 us;
  the datasheet will give the value measured at ff_hot), pulse rst_n low so that the next enable
  presets the control voltage to mid-range.
- Lower en within 16 UI of a burst's last bit. When en stays high longer than that, pulse rst_n
  low as the next burst begins: with en high this clears warm and presets the control voltage for
  16 VCO cycles (doc/design_review.rst, case 1).
- Trim: in test mode (en=0, test=1) the VCO runs at mid-range; the code that puts it nearest
  100 MHz at 1.8 V and 27 C is stored in the trim register and drives trim[5:0].

## Set-up, simulation and tests

The project needs these tools on the machine: ngspice 45 with its shared library (libngspice), the
SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy and pytest, GNU make, and `signoff`,
the project's sign-off command (installed in /opt/signoff, on PATH). Only SIGNOFF PASS, the last
line of `signoff run`, is signed off; SIGNOFF OPEN means every failure stands in `signoff/pending`.

On a fresh machine two commands do the work:

    make sim     # the main job: trim search and acquisition of the macro at the typical corner
    make test    # the unit tests of the measurement code, then signoff run on every configuration

`make idle_walk` is a recorded run outside the sign-off (doc/idle-walk.md).

`bash .ci/run` installs what the checks use (pip and apt), runs `make test`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Repository

`cells/` leaf SPICE and the top `vitaclock.spice` - `benches/` decks and command benches -
`tools/` measurement code: pattern maker (8b/10b bursts), edge counter, bit-error counter, trim
search (count, binary search, worst picker), wake phase, walk rate and the ngspice session -
`tests/` unit tests - `signoff/` configuration, the locked limits, pending - `doc/` review table, second plan review, design notes (`doc/notes/`).
