# vitaclock

vitaclock is a 100 Mb/s reference-less clock and data recovery hard macro on SKY130 (sky130A) for a
microcontroller's wired serial port. It takes 8b/10b-coded NRZ bursts that open with an alternating
preamble, and returns a recovered 100 MHz clock and the retimed data. It runs from 1.62 to 1.98 V
over -40 to 85 C, with no reference clock in mission mode: a ring oscillator trimmed once in
production at 1.8 V and 27 C. The loop is an Alexander bang-bang phase detector in a type-2
charge-pump loop whose proportional step (7 %) and integral slew (0.1 % a bit) are ratios of like
components, so they hold over process, supply and temperature.

The whole circuit is in transistors (schematic level, hand-written SPICE); no block is drawn yet.

## Block diagram

```
 rxp,rxn --> RX --+--> SAMPLER (data, clk rising) --> BBPD (kit cells) --up/dn--> CP --> LF --vctrl--+
 (50 ohm a leg)   +--> SAMPLER (edge, clk falling) -->   | dout, rclk          ^ icp_up, icp_ref      |
                                                          v                     |  hold/preset       v
 ibias --> BIAS --> RX tail, OTA tail                   retimed data            +-- VCO: V-to-I (OTA + R_vi)
 en, rst_n, test --> CTRL (kit cells): vco_on, rx_on, preset, hold, clamp     unit arrays on the pass gate:
 trim[5:0] --> CTRL decode: bin0, bin1, seg1..seg15 ------------------------>  DAC, I_up, I_dn reference
                                                                               5-stage ring --> clk, clkb
```

| cell | file | what it is |
|---|---|---|
| bias | cells/bias.spice | ibias diode, gated mirrors to the receiver and the OTA |
| rx | cells/rx.spice | resistively loaded NMOS pair, gain about 3.7, 40 uA |
| sampler | cells/sampler.spice | StrongARM with SR latch, used twice (data on clk rising, edge on clk falling) |
| bbpd | cells/bbpd.spice | transition-gated Alexander detector, retimers, rclk and dout (kit cells) |
| cp | cells/cp.spice | up current from the VCO's array, down mirror of icp_ref, switches steering to vctrl or a dummy held by a follower |
| lf | cells/lf.spice | R_lf 31.5 kOhm, C_lf 22 pF MIM, hold and preset switches, TC-compensated vmid divider |
| vco | cells/vco.spice | OTA V-to-I (I_vi = vctrl/R_vi), trim DAC of 0.5/2 um units (two binary bits, 15 thermometer segments), the pump's up and reference units, clamped five-stage starved ring, clock buffers |
| ctrl | cells/ctrl.spice | mode decode, clamp sequencing, 16-cycle preset counter, warm flop, thermometer decode of the trim code (kit cells) |
| vitaclock | cells/vitaclock.spice | the top subcircuit, included by the benches |

The trim-search logic (tck, tcode[5:0], tdone), the layout, the real-number model, the datasheet
and the production trim procedure are not built yet; `signoff/pending` lists them.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| rxp, rxn | in | 200 mV pp differential, common mode 1.2 V, 50 ohm a leg | NRZ line |
| ibias | in | 10 uA into the pin, zero TC | bias, on in power-down, not counted in the sleep current |
| en | in | 1.8 V CMOS | 1 runs the macro, 0 powers it down with the control voltage held |
| rst_n | in | 1.8 V CMOS | 0 clears warm, so the next enable presets the control voltage to mid-range |
| test | in | 1.8 V CMOS | trim mode: VCO on at mid-range, receiver, samplers and pump off |
| trim0 to trim5 | in | 1.8 V CMOS | oscillator code from the trim register (trim0 is the LSB), mid code 31 |
| dout | out | 1.8 V CMOS | retimed data, launched on rclk rising |
| rclk | out | 1.8 V CMOS | recovered clock, 100 MHz |

The trim-search pins (tck, tcode[5:0], tdone) come with the trim logic, which is not built yet.

## Cell ports

Ports are listed in subcircuit order. Logic levels are 1.8 V CMOS, and a name ending in b is the
complement of the same name without it.

| cell | port | direction | function |
|---|---|---|---|
| bias | vdd, vss | supply | |
| | ibias | in | the bench's 10 uA into a diode NMOS |
| | vco_on, vco_onb | in | 1 enables iota |
| | rx_on, rx_onb | in | 1 enables irx |
| | iota | out | sinks 10 uA from the VCO's OTA bias diode while vco_on |
| | irx | out | sources 10 uA into the receiver's bias diode while rx_on |
| rx | vdd, vss | supply | |
| | inp, inn | in | line, +-50 mV a leg about 1.2 V |
| | outp, outn | out | to both samplers, common mode about vdd - 0.25 V, about 600 mV pp; outp follows inp |
| | irx | in | 10 uA bias from the bias block |
| | rx_on, rx_onb | in | 1 runs the pair; off, the outputs sit at vdd through the loads |
| sampler | vdd, vss | supply | |
| | inp, inn | in | from the receiver |
| | clk | in | high evaluates, low resets |
| | q, qb | out | q = 1 when inp > inn at the last rising clk, held for the period |
| bbpd | vdd, vss | supply | |
| | clk, clkb | in | the VCO's clocks |
| | rx_on | in | 1 runs the samplers' clocks |
| | d, e | in | data and edge samplers' decisions |
| | sclk_d, sclk_e | out | data sampler clock (clk and rx_on), edge sampler clock (clkb and rx_on) |
| | up, upb, dn, dnb | out | pump decisions for one bit, up = (D^Dp)(Dp^E), dn = (D^Dp)(E^D) |
| | dout, rclk | out | retimed data and recovered clock |
| cp | vdd, vss | supply | |
| | up, upb, dn, dnb | in | from the detector |
| | rx_on, rx_onb | in | 1 enables the switches |
| | vco_on, vco_onb | in | 1 runs the down mirror, so it is settled when rx_on rises |
| | icp_ref | in | I_vi/10 from the VCO into the down mirror's diode |
| | icp_up | in | I_vi/10 from the VCO, the up current |
| | vctrl | out | pump output to the loop filter and the VCO |
| lf | vdd, vss | supply | |
| | vctrl | inout | 0.55 to 1.10 V in use |
| | hold, holdb | in | 1 connects C_lf (FIRST, RUN, TEST); 0 holds vctrl on C_lf |
| | preset, presetb | in | 1 ties C_lf to vmid and turns the divider on |
| vco | vdd, vss | supply | |
| | vctrl | in | control voltage, a gate, 0.55 to 1.10 V |
| | bin0, bin1 | in | trim bits 0 and 1 (one and two fingers) |
| | seg1 to seg15 | in | thermometer of trim bits 2 to 5, four fingers a segment |
| | vco_on, vco_onb | in | 1 runs the V-to-I, DAC and ring |
| | clamp, clampb | in | 1 pulls ring0, ring2, ring4 to vss and ring1, ring3 to vdd; raised before vco_on falls and dropped after it rises |
| | iota | in | OTA bias, 10 uA sunk by the bias block |
| | icp_ref, icp_up | out | I_vi/10 each, from adjacent units on the pass gate |
| | clk, clkb | out | complementary clocks, about 40 fF each |
| | rvi_top | out | the top of R_vi, the V-to-I loop's output; joined to ota_fb in the top |
| | ota_fb | in | the OTA's feedback input; joined to rvi_top in the top |
| ctrl | vdd, vss | supply | |
| | en, rst_n, test | in | the macro's pins |
| | clk | in | the VCO clock, counts the preset window |
| | vco_on, vco_onb | out | en or test, released after clamp rises |
| | rx_on, rx_onb | out | en and not test |
| | hold, holdb | out | en or test |
| | preset, presetb | out | test, or the first 16 VCO cycles after an enable with warm = 0 |
| | clamp, clampb | out | ring clamps, sequenced around vco_on |
| | trim0 to trim5 | in | the macro's trim pins |
| | bin0, bin1, seg1 to seg15 | out | to the VCO's DAC switches, seg k = (trim[5:2] >= k) |

The V-to-I loop leaves the vco cell through rvi_top and ota_fb, which the top joins by a net. The
stability deck places the Tian probe between them, so the cell holds no ideal source.

## Results

All figures are schematic (transistor netlists with junction areas and estimated wire loads, no
layout), from the benches in `benches/` through `signoff`. Runs named CI are the whole `signoff run`
of `.ci/run` on a clean clone of commit 71a1a98 (8 cores, empty HOME, with `make crossed` sharing
the machine for its last 45 minutes). In that run the trim bench at tt and ff_hot passed its
30-minute limit, and their figures come from `signoff sim` trim of commit c480126, named sim below.
The table gives each row at its worst corner; the CI table is the full record.

| row (limit) | worst figure | at | margin | source | run |
|---|---|---|---|---|---|
| function_tt (0 errors, +-3000 ppm) | 0 errors, lock at 15 UI at both rates | tt | met | schematic | CI |
| acquire (0 errors, every corner) | 31 errors (-3000 ppm; residual -16.2 % at 160 UI) | ss_cold | not met; 11 and 7 errors at ff_cold with the frequency right (residual -0.32 and +0.19 %); met at tt, ss_hot (lock at 15 to 18 UI) and ff_hot (54 to 56 UI) | schematic | CI |
| power (1.2 mW) | 0.393 mW, locked on data | tt, +3000 ppm | 0.81 mW | schematic | CI |
| trim_residue (+-1.5 %) | +0.32 % (code 12); +0.10 % at tt (code 32), -0.14 % at ss_hot (code 59) | ff_hot process, 1.8 V, 27 C | 1.18 points | schematic | sim (tt, ff_hot), CI (ss_hot) |
| trim_drift (+-5 %) | -17.5 % (code 59) | ss_hot process, 1.62 V, -40 C | not met; -10.1 % at tt (1.62 V, -40 C), -9.9 % at ff_hot (1.98 V, 85 C) | schematic | CI (ss_hot), sim (tt, ff_hot) |
| wake (0 errors 40 to 100 UI after enable, nominal and worst phase) | 24 errors (first burst not locked) | ss_cold | not met; 7 errors at ff_cold (nominal phase, 5 at the worst); 0 errors at tt, ss_hot and ff_hot at both phases, wake at 13 to 16 UI | schematic | CI |
| offset_data (+-25 mV, mean +- 3 sigma) | -7.98 to 8.22 mV, 30 samples | tt | 16.8 mV | schematic | CI |
| offset_edge (+-25 mV, mean +- 3 sigma) | -8.61 to 8.75 mV, 30 samples | tt | 16.3 mV | schematic | CI |
| sleep (5 uA at 85 C) | 0.796 uA, worst of five ring phases | ss_hot | 4.2 uA | schematic | CI |
| stability (60 deg) | 66.0 deg (V-to-I; unity gain 4.6 to 32.7 MHz over the corners) | tt | 6.0 deg | schematic | CI |
| model_lock, jitter rows, logic and flow rows | not built | | | | |

Figures of the blocks from the records (each table names its run): the first-cut ring's ratio
f*vdd/I_osc moves -9.0 % (tt), -14.3 % (ss) and -8.8 % (ff) over supply and temperature against its
1.8 V, 27 C value (doc/ring-ratio.md); the trim DAC is monotonic in 30 of 30 mismatch samples with a
worst-step sigma of 0.197 LSB (doc/records/dac_mismatch.md); I_up and I_dn match within 6.8 %,
8.0 % and 5.8 % (|mean| + 3 sigma) at tt, ss_cold and ff_hot (doc/records/cp_match.md); I_dn
follows I_up within 5 % 6 to 11 ns after rx_on with the VCO running, but 159 to 260 ns after an
enable from power-down (doc/records/cp_start.md). At the crossed corners (doc/crossed-corners.md)
the acquisition misses at ss, 1.62 V, -40 C with low passives as it does at ss_cold, and the data
sampler shows 12 mV of offset with no mismatch there (listed in signoff/pending).

Rows that are not met, and parts not built, stand in `signoff/pending` with their reasons; CI prints
that list.

CI time on 8 cores: 3,612 s for the run of commit 71a1a98, which ended in SIGNOFF FAIL only because
the trim bench passed its time limit at two corners; the limit is now 60 minutes and the search's
VCO deck drives the DAC lines from bench buffers (tools/macro.py). The clean-clone run of that
commit, c480126, ended in SIGNOFF OPEN with exit 0 in 2,838 s (100 unit tests passed; `make crossed`
ran two simulations beside it for its first 35 minutes), with every figure above as in the run of
71a1a98 and the trim figures as in the sim runs. The 30-minute aim is not met.

## Integration

- After power-up, and after any power-down longer than the retention time t_ret (at least 100 us;
  the datasheet will give the value measured at ff_hot), pulse rst_n low so that the next enable
  presets the control voltage to mid-range.
- Lower en within 16 UI of a burst's last bit. On an idle line the samplers decide on kickback,
  offset and noise, and the enabled loop walks (+21 mV/us at tt, -3 to +19 mV/us over 10 mismatch
  samples, doc/idle-walk.md). When en stays high longer than 16 UI, pulse rst_n low as the next
  burst begins: with en high this clears warm and presets the control voltage for 16 VCO cycles.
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

`bash .ci/run` installs what the checks use (pip and apt), runs `make test`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

Recorded runs outside the sign-off, each writing its table into doc/ whether it meets its budget
or not:

| target | record |
|---|---|
| `make ring` | ring ratio f*vdd/I_osc on the VCO alone at tt, ss and ff over supply and temperature (doc/ring-ratio.md) |
| `make dac_mismatch` | trim DAC over 30 mismatch samples at tt: monotonicity, worst step (doc/records/dac_mismatch.md) |
| `make cp_match` | I_up against I_dn over 30 mismatch samples at tt, ss_cold and ff_hot (doc/records/cp_match.md) |
| `make cp_start` | I_dn against I_up after rx_on and after an enable from power-down, and I_vi after vco_on, five corners (doc/records/cp_start.md) |
| `make idle_walk` | the control voltage's walk on an enabled idle line at tt, nominal and 10 mismatch samples (doc/idle-walk.md) |
| `make crossed` | the benches once at four crossed corners (doc/crossed-corners.md) |

## Repository

`cells/` leaf SPICE and the top `vitaclock.spice`; `benches/` decks and command benches; `tools/`
measurement code (pattern maker, edge counter, bit-error counter, trim search with its count and
worst picker, wake phase, walk rate, ring and record scripts, the ngspice session); `tests/` unit
tests and `tests/faults/` planted faults; `signoff/` configuration, the locked limits, pending and
`records/crossed.toml`; `doc/` review table (doc/design_review.rst), records, design notes
(`doc/notes/`).
