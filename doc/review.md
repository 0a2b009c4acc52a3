# Review table

Each finding of the vitaclock design review (R1-R10, and its two minor findings), and of the
second review of the plan (entered in doc/design_review.rst), with the bench, test or run that
answers it and its state. "Run" names the command and the corner; figures are schematic
(no block is drawn yet).

| finding | answer in the design | bench, test or run | state |
|---|---|---|---|
| R1 the trim search truncates | search of six binary steps plus a seventh window at code+1 that keeps the nearer code (tools/search.py, with tests of the choice both ways); DAC LSB 1.0 % near mid code (cells/vco.spice) | trim bench, residue_pct (CI): +0.07 % at tt (code 33), -0.77 % at ff_hot (code 8), -1.78 % at ss_hot (code 63, the end of the DAC) | answered at tt and ff_hot; open at ss_hot, where the DAC's range is too narrow (pending trim_residue); the logic bench's cases (target nearer the code above and below) wait for the trim logic |
| R2 R_vi's TC reaches the frequency | vmid from a res_high_po / res_generic_nd divider (cells/lf.spice), +512 ppm/K from 27 to 85 C | trim bench at -40 and 85 C; the kit's coefficients seen in a scratch temperature sweep (res_generic_nd -9.2 % / +8.5 %, res_high_po -2.84 % / +3.34 % at -40 / 85 C) | open: drift_pct (CI) -5.70 % at tt, 1.98 V, 85 C, and -10.9 % (tt) and -20.3 % (ss_hot) at 1.62 V, -40 C, where the OTA runs out of headroom (trim_drift pending); the sweep is not yet a committed bench |
| R3 a starved ring cannot stop in a defined state | pd clamps on every ring node and the buffer input (cells/vco.spice); ctrl raises clamp before vco_on falls and drops it after vco_on rises | sleep bench, five phases of the ring: 0.48 uA worst at ff_hot (`signoff sim ... sleep --corner ff_hot`), 0.79 and 0.07 uA at the other two corners (CI); wake bench restart | answered |
| R4 residual frequency error shrinks slowly | detector latency 1.05 bits from edge sample to the centre of the pump pulse (cells/bbpd.spice); faster integral path, 0.1 %/bit, with R_lf 31.5 kOhm and I_cp = I_vi/10 (doc/notes/loop-latency.md); preset of 16 VCO cycles (cells/ctrl.spice) | acquire bench prints residual_pct and lock_ui: tt, +3000 ppm: lock at 23 UI, residual +0.24 %, 0 errors; -3000 ppm: lock at 21 UI, residual -0.42 %, 0 errors (CI, commit c3ca3aa) | answered at tt; the V-to-I's bandwidth (21-33 MHz, plan 50 MHz) still adds about 0.6 bit; the other corners run in CI |
| R5 test mode cannot run the VCO without the receiver | ctrl decodes vco_on = en or test, rx_on = en and not test | trim bench drives the whole macro with en=0, test=1 and fails on a zero count: 19 rclk edges in 0.2 us at tt | answered |
| R6 plain XORs pump on an idle line | transition-gated detector up = (D^Dp)(Dp^E), dn = (D^Dp)(E^D) (cells/bbpd.spice); a scratch deck with set edge cases gave up or dn on every transition of the right sense; contract: en falls within 16 UI of a burst's last bit | wake bench: 16 UI of enabled idle after a locked burst, the voltage on C_lf printed as en falls (held_v); `make idle_walk`: the walk rate at tt, nominal and 10 mismatch samples (doc/idle-walk.md) | open: the control voltage still walks on an idle line, +21.2 mV/us at tt without mismatch and -3.0 to +19.0 mV/us over 10 mismatch samples (make idle_walk, schematic); the wake at tt is met with the 16 UI idle (held_v 0.7927 V); a gate that stops the pump on an idle line is not built |
| R7 a held control voltage is trusted for any sleep | integration contract (README, Integration); the acquire bench starts from the field condition (C_lf at 0 V, rst_n, enable) | acquire bench | answered by the bench; the recorded sweep of wake against power-down time (t_ret) is open |
| R8 the trim counter crosses clock domains unguarded | belongs to the trim logic, not built | logic bench with a non-ratio rclk | open (trim logic pending) |
| R9 the offset budget had no room for its estimate | RX pair and samplers sized to the planned 4 mV sigma | offset rows, 30 samples at tt: data -7.98 to 8.22 mV, edge -8.61 to 8.75 mV (mean +- 3 sigma) | answered with 30 samples; the recorded 300-sample run is open |
| R10 the searches set the CI time | search on the VCO alone in one ngspice process (libngspice), every run its own, from windows of 16 clock periods with the gate count computed from their frequency (tools/search.py, doc/notes/search-store.md); trim bench sweeps supply and temperature itself, one run a process; KLU solver; whole-macro transients at a 0.2 ns step cap, the wake's power-down as its own transient at 20 ns (doc/notes/ci-time.md) | CI wall time, measured and reported with each landing | CI of commit c3ca3aa on a clean clone, 8 cores: 3,633 s, SIGNOFF OPEN, with the earlier benches; single runs of the present benches at tt: trim 5.2 min, acquire 7.8 min, wake 14.2 min (doc/notes/ci-time.md); the whole CI run with them is not made: open |
| minor: hold droop at the cap-low corner | hold switches sized for leakage (cells/lf.spice) | wake bench, held_move_mv: the voltage on C_lf over the 100 us power-down moved -0.21 mV (ff_cold), -0.06 mV (ff_hot), +0.37 mV (ss_hot), +0.20 mV (tt), -0.01 mV (ss_cold) (CI, commit c3ca3aa; budget 9 mV) | answered |
| minor: same-edge hold race | retimers on the opposite clock edge (cells/bbpd.spice) | acquire bench | answered by design |
| second review, case 1: control voltage drifts on an enabled idle line | contract: rst_n pulsed as the next burst begins after more than 10 us of enabled idle (README, Integration); ctrl re-presets on any clear of warm while enabled | wake bench, held_v after 10 us of enabled idle: 1.00 V at tt and 0.93-0.94 V at the ff corners against about 0.80 V at lock (CI, commit c3ca3aa; doc/notes/idle-line-walk.md) | open: the detector pumps on the idle line within the 10 us, cause not yet established; the re-preset bench is pending (review2_idle_represet) |
| second review, case 2: wake stall when the data sampler starts on the preamble's edges | not built: up-pump for about 24 VCO cycles after enable when D equals Dp | wake bench at the nominal and the worst phase (burst shifted so that the receiver's crossings land on the data sampler's first clock edges, 18 mV line offset; benches/wake.py, tools/phase.py) | tt: 0 errors at both phases, wake at 21 UI (nominal) and 23 UI (worst, shift 0.399 UI, the data clock 0.004 UI from the crossings) (`signoff sim` wake at tt, schematic); the other corners not run with this bench: open (review2_wake_dead_zone) |
| mismatch and corner sweeps | | acquire, wake, trim at every corner; offset 30 samples | run in CI: acquisition met at tt and ss_hot, missed at ss_cold, ff_cold and ff_hot (README); open |
