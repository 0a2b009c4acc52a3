Design review table
===================

Every finding of the reviews of vitaclock: the review of the plan (R1-R10 and two minor findings),
the second review of the plan (cases 1 and 2), the review of the first cut (C1-C9 and two minor
findings), the review of the revised plan (D1-D7), the review of the corners and layout landing
(E1-E9) and a later finding on the documents (F1). Severity is major where a binding row fails
without the fix, minor otherwise. Figures are schematic unless marked otherwise, and each names
its run: CI is the whole ``signoff run`` of ``.ci/run`` on a clean clone of the commit named in the
README, "sim" a ``signoff sim`` of one bench at one corner, and a make target a recorded run whose
result is in doc/.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 24 22 18

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - bench, test or run
     - state
   * - R1
     - A six-step binary search keeps the code just below 100 MHz, so the residue reaches -1.59 %.
     - major
     - A seventh window at code+1 keeps the nearer code (tools/macro.py).
     - trim bench, residue_pct at tt, ss_hot and ff_hot; the logic bench's cases wait for the trim logic.
     - answered by the search (tests/test_search.py, the nearer code chosen both ways) and by the trim rows: residue +0.48 % at tt (code 32), -0.27 % at ss_hot (code 54), +0.08 % at ff_hot (code 14) (CI of commit 3969f52, extracted VCO and pump)
   * - R2
     - R_vi's temperature coefficient moves the frequency 3.3 % from 27 to 85 C.
     - major
     - vmid from a res_high_po over res_generic_nd divider (cells/lf.spice), so vmid/R_vi is flat.
     - trim bench at -40 and 85 C; vmid/R_vi column of doc/ring-ratio.md (``make ring``).
     - open: vmid/R_vi now within -0.57 to -0.82 % at -40 and 85 C on tt, ss and ff (operating-point scratch decks of the lf cell at 1.8 V); the drift row still misses with the first-cut ring (see C1)
   * - R3
     - A starved ring stopped by cutting its bias leaves nodes mid-rail, and the buffers draw tens of uA.
     - major
     - Clamps pull every ring node to a rail before the bias is cut (cells/vco.spice, cells/ctrl.spice).
     - sleep bench at five ring phases, worst; wake bench restart.
     - answered: 1.58 uA worst at ff_hot, 0.09 uA at ss_hot, 0.38 uA at tt, worst of five ring phases (CI of commit 3969f52, extracted VCO and pump)
   * - R4
     - The residual frequency error after phase lock shrinks slowly and the late swing closes the eye.
     - major
     - Detector latency 1.05 bits, integral slew 0.1 %/bit, preset of 16 VCO cycles (doc/notes/loop-latency.md).
     - acquire bench, residual_pct and lock_ui at every corner.
     - answered at tt (lock at 11 UI, 0 errors at both rates, CI of commit 3969f52, extracted VCO and pump); the steered-ramp ring showed the cost of latency (doc/notes/ring-bias-latency.md); the other corners follow trim_drift (pending acquire)
   * - R5
     - With test=1 and en=0 the ring is off, the count is zero and the search returns code 63.
     - major
     - ctrl decodes vco_on = en or test and rx_on = en and not test.
     - trim bench drives the macro with en=0, test=1 and fails on a zero count (test_count).
     - answered (20 rclk edges in 0.2 us at tt, 19 at ss_hot, 17 at ff_hot, test_count of the trim bench, CI of commit 3969f52)
   * - R6
     - Plain XORs pump on an idle line where the two samplers disagree.
     - major
     - Transition-gated detector (cells/bbpd.spice).
     - wake bench (16 UI of enabled idle); ``make idle_walk`` for the walk rate.
     - open: on an enabled idle line the loop walks -5.16 mV/us at tt and -0.27 to +0.00 mV/us over 10 mismatch samples (doc/idle-walk.md, ``make idle_walk``, extracted VCO and pump, commit 7eeaf46; +21 mV/us on the cells before the pump moved into the VCO); the contract of the 16 UI idle stands in (second review, case 1)
   * - R7
     - A held control voltage is trusted after any sleep, and after a long one the loop cannot recover.
     - major
     - Integration contract (rst_n after power-up and after power-downs longer than t_ret); the acquire bench starts from the field condition.
     - acquire bench; the t_ret sweep at ff_hot.
     - answered by the bench; the t_ret sweep is open (pending t_ret_sweep)
   * - R8
     - The trim counter crosses clock domains unguarded.
     - major
     - Gate synchronised into rclk, count read in the tck domain, 10-bit counter.
     - logic bench with an rclk period in no ratio to tck's.
     - open (trim logic not built)
   * - R9
     - The offset budget had no room for the estimate of 30 samples.
     - minor
     - Receiver and samplers sized to sigma 4 mV, systematic 6 mV.
     - offset rows, 30 samples; a 300-sample record.
     - answered: 300 samples at tt, mean +- 3 sigma within -8.98 to 9.41 mV (data) and -9.41 to 9.31 mV (edge), sigma 3.06 and 3.12 mV (doc/records/offset_300.md, ``make offset_300``); the offset deck's step is capped at 0.2 ns since a 1 ns step made single wrong decisions at a crossed corner (doc/notes/offset-deck-step.md)
   * - R10
     - The searches set the CI time.
     - major
     - Search on the VCO alone in one ngspice process, from a short window a code; KLU; whole-macro transients at a 0.2 ns cap, the wake's power-down at 20 ns.
     - CI wall time with each landing.
     - open: the clean-clone CI run of commit 3969f52 took 2,929 s on 8 cores (SIGNOFF OPEN); its runs add up to 303.9 minutes of one core, longest 26.0 (the wake at ff_cold), over the 200-minute budget and the 30-minute aim. The same benches on the same netlists took 1,525 s and 148.8 minutes, longest 15.9, in the CI run of commit 3aa4b91, so the budget holds only on a machine of that speed; a second run, of commit 5274a94, took 285.0 minutes, longest 29.5 (the wake at ff_cold) (doc/notes/ci-time.md)
   * - R minor 1
     - Hold droop at the cap-low corner.
     - minor
     - Hold switches sized for leakage (cells/lf.spice).
     - wake bench, held_move_mv.
     - answered: the voltage on C_lf moved -0.07 to +0.00 mV over the 100 us power-down at the five corners (wake bench, CI of commit 3969f52; budget 9 mV)
   * - R minor 2
     - A same-edge hold race in the retimers.
     - minor
     - Retimers take each latch on the opposite clock edge (cells/bbpd.spice).
     - acquire bench.
     - answered by design
   * - second review, case 1
     - The control voltage drifts on an enabled idle line, beyond the pull-in of the proportional step.
     - major
     - Integration contract: en falls within 16 UI of a burst's last bit; after a longer enabled idle, rst_n is pulsed as the next burst begins (README, Integration). A signal detect that stops the pump is later work.
     - wake bench idles exactly 16 UI with en high; ``make idle_walk``.
     - answered for the contract of 16 UI (wake bench, 0 errors at tt, ss_hot, ff_cold and ff_hot; ss_cold misses with the acquisition); the re-preset by rst_n after 3 us of enabled idle made 0 errors at tt, nominal and one mismatch sample (doc/records/idle_represet.md), but the idle walked C_lf only 1.6 to 2.7 mV there, so a recovery from a walked-off state is not shown (pending review2_idle_represet)
   * - second review, case 2
     - The wake stalls when the data sampler starts on the preamble's crossings with offset.
     - major
     - See C7.
     - wake bench at the worst phase.
     - 0 errors at the worst phase at tt, ss_hot, ff_cold and ff_hot without a circuit change (wake at 9 to 14 UI), 21 errors at ss_cold, where the acquisition itself misses (CI of commit 3969f52); the up-pump while D equals Dp after enable is not built (pending review2_wake_dead_zone)
   * - C1
     - The ring's period follows the switch thresholds: f*vdd/I_osc falls 9 % (tt, 1.62 V, -40 C) and 27 % (ss, 1.62 V, -40 C).
     - major
     - Attempt 1: a steered-ramp delay cell (ramps at 1.25 I_osc, dump switches, lvt trip inverter, gated snap) held the ratio within -4.0 to +3.8 % at tt, ss and ff, but its bias nodes added most of a bit of loop latency and the main function failed at tt, so the first-cut ring is back (doc/notes/ring-bias-latency.md). Attempt 2: the same ramp cell with short cascoded starve copies, osc_n settling in 0.6 ns, held the ratio within -2.0, -3.1 and -2.3 % worst at tt, ss and ff, but the acquisition at tt missed (1 error, lock at 176 UI) and the frequency did not converge at the trim search's step (0.39 % on halving 50 ps), so it was taken out as well (doc/notes/ring-attempt-2.md, doc/notes/ring-attempt-2-acquisition.md). Attempt 3: the same ramp cell with its cascode gates on the bias cell's current, a smaller trip inverter and smaller output inverters; it acquired at tt (0 errors, lock at 8 UI, `signoff sim` acquire, commit 80b9131) but held the ratio only within +2.90, -4.36 and +2.10 % at tt, ss and ff (``make ring`` of commit 3956369) and its period wanders at the macro's step at ss, 1.62 V, -40 C and ff, 1.98 V, 85 C, so the first-cut ring stays (doc/notes/ring-attempt-3.md).
     - ``make ring`` (doc/ring-ratio.md); trim bench, drift_pct.
     - not met after three recorded attempts; best trim_drift -5.78 % (attempt 1, ss_hot); the first cut in the macro stands (pending trim_drift, ring_ratio)
   * - C2
     - The DAC's range is short of the ss process (code 63, residue -1.78 %).
     - major
     - Trim DAC of 0.5/2 um units on the pass gate: 53 base units, two binary bits, 15 thermometer segments of four units decoded in ctrl; LSB 1.19 % of the mid-code current, range -36.9 % to +38.1 % about code 31 (doc/notes/vco-dac-range.md).
     - trim bench, residue_pct; ``make dac_mismatch``.
     - answered for the range on the slow process (residue +0.48 % at tt (code 32), -0.27 % at ss_hot (code 54), +0.08 % at ff_hot (code 14) (CI of commit 3969f52, extracted VCO and pump)); 30 of 30 samples monotonic, worst-step sigma 0.197 LSB (doc/records/dac_mismatch.md); the range's budget is E9's
   * - C3
     - A stored search result is a cache: one bench's figure came from another bench's simulation.
     - major
     - The store is gone; every run searches for itself from a short window a code.
     - CI wall time; tests/test_search.py.
     - answered: every run searches for itself; for the CI time see R10
   * - C4
     - The loop walks on an enabled idle line (22 mV/us at tt in the first cut).
     - major
     - Contract of the 16 UI idle (second review, case 1); a signal detect is later work.
     - wake bench; ``make idle_walk``.
     - answered by the contract in the wake bench (0 errors at tt, ss_hot, ff_cold and ff_hot; ss_cold misses with the acquisition) and recorded (doc/idle-walk.md); a signal detect is later work
   * - C5
     - The V-to-I settles in 172-234 ns after vco_on, against 50 ns.
     - major
     - A slew boost keyed by a 16-finger replica of the pass device pulls the pass gate through the 1 V it falls before the pass device conducts (doc/notes/vco-vi-start-boost.md).
     - start deck at every corner (``make cp_start``).
     - open: on the extracted VCO and pump, 110.8 to 187.7 ns (doc/records/cp_start.md, ``make cp_start``, cells and layouts of commit 13e8db7); a preset of the pass drain in power-down gave 67.5 to 98.4 ns in scratch decks on its extraction and is not in the cells (doc/notes/vco-vi-start-drawn-loads.md; pending vi_start)
   * - C6
     - The pump's follower has no stability figure, and the stability bench loaded the pass gate with half the pump's units.
     - minor
     - The stability deck loads the pass gate with the pump units as drawn (two stacks of 27 legs). The follower's loop leaves cp through fol_out and fol_fb, joined in the top, and benches/cp_stability.sp probes it with the pump's real loads at vctrl 0.55 and 1.10 V.
     - cp_stability deck, the row of signoff/cp.toml on the extracted pump.
     - answered for the follower: 77.3 deg worst (ff_hot), unity gain 34 to 66 MHz, on the extracted pump at the five corners (``signoff run signoff/cp.toml``, commit afd365a); the V-to-I's ports are D3
   * - C7
     - The wake's start phase is untested.
     - major
     - The wake bench wakes at the nominal and the worst phase; no circuit change yet.
     - wake bench at the nominal and the worst phase.
     - answered at tt, ss_hot, ff_cold and ff_hot: 0 errors at the worst phase without a circuit change (wake at 9 to 14 UI); 21 errors at ss_cold, where the acquisition itself misses (CI of commit 3969f52)
   * - C8
     - Pump match under mismatch and corners is unknown.
     - major
     - I_up and the reference of the down mirror from adjacent stacked units on the pass gate (27 legs of two fingers each); the down mirror, 1.5/6 um a side drawn as two 0.75 um fingers interleaved ABBA, runs whenever the VCO runs.
     - ``make cp_match``.
     - answered: worst mean magnitude + 3 sigma 7.68 % at tt, 8.93 % at ss_cold, 6.78 % at ff_hot against 10 %, with the mirror's fingers in the cell as drawn (doc/records/cp_match.md, commit 8d60e7a's cells); on single 1.5 um devices it had been 6.76, 7.96 and 5.82 %
   * - C9
     - The cells open with port headers and ruled lines.
     - minor
     - Headers and ruled lines removed; ports in the README's table.
     - a reading of cells/.
     - answered: every cell opens with its subcircuit line, reasons beside the devices, ports in the README tables
   * - C minor 1
     - The search's 100 ps cap reads the ring 0.9 % slow.
     - minor
     - The trim bench searches at a converged step (see C3).
     - trim bench, its halved-step check.
     - answered: the trim bench searches at 50 ps with device bypass off and fails if halving the cap moves the frequency 0.1 % or more (0 to 0.019 % at tt, ss_hot and ff_hot)
   * - C minor 2
     - vmid over-compensates by 1.3 % at -40 C.
     - minor
     - A short res_high_po in series with the diffusion leg of the vmid divider, upper leg 25.2 um.
     - ``make ring``, vmid/R_vi column.
     - answered: vmid/R_vi within -0.57 to -0.82 % at -40 and 85 C against 27 C on tt, ss and ff at 1.8 V (scratch operating points of the lf cell)
   * - D1
     - A sharpening inverter or a Schmitt stage cannot hold the ring ratio.
     - major
     - See C1; no such cell is used.
     - ``make ring``.
     - not met after three recorded attempts (see C1)
   * - D2
     - Units small enough for a fast start are too poorly matched.
     - major
     - See C2 and C8.
     - ``make dac_mismatch``, ``make cp_match``.
     - answered (doc/records/dac_mismatch.md, doc/records/cp_match.md)
   * - D3
     - The drawn blocks' stability rows cannot be measured with ideal probes inside the cells.
     - major
     - Both loops leave their cells through two ports each (vco: rvi_top and ota_fb; cp: fol_out and fol_fb), joined by a net in the top. The macro's stability deck probes both with the pump on the VCO's units; the block decks (benches/vi_stability.sp, benches/cp_stability.sp) probe each on its block for signoff/vco.toml and signoff/cp.toml.
     - stability rows of vitaclock.toml, vco.toml and cp.toml.
     - answered: worst 67.6 deg (V-to-I, ss_hot) and 75.4 deg (follower, ff_hot) over the five corners (`signoff sim` stability, schematic VCO, extracted pump, commit 6802466); both block rows pass on their extracted netlists: the follower 77.3 deg (``signoff run signoff/cp.toml``) and the V-to-I 61.0 deg worst at ff_cold (``signoff run signoff/vco.toml``, commit 782550a's cells and layout)
   * - D4
     - In CI the macro starts at the least step's edge when the search is converged and the macro is not.
     - major
     - acquire and wake search at the macro's own cap, now 0.1 ns (at 0.2 ns the data sampler misread a 250 mV eye at ff_cold, doc/notes/ff-cold-step-cap.md); the trim rows keep the converged search.
     - acquire at every corner; a converged acquisition at tt.
     - answered in the benches (acquire and wake search at 0.1 ns); at ff_cold the acquisition at 0.1 ns and at 0.05 ns agreed (0 errors, lock at 15 UI, scratch runs); with bypass off, at tt and ff_cold, the 0.1 ns cap and its half found the same code (32 and 14), both made 0 errors with the same lock (11 and 10 UI), and the ring moved +0.057 and +0.055 % (doc/records/step_convergence.md, ``make step_convergence``, cells and layouts of commit 8dfdb83)
   * - D5
     - The CI table counted half the work.
     - minor
     - Re-budgeted; wake runs start first.
     - CI wall time.
     - open: see R10
   * - D6
     - The down current starts about 0.2 us after rx_on once its mirror is sized for match.
     - minor
     - The down mirror runs whenever the VCO does, with a transmission-gate diode switch: I_dn within 5 % of I_up 5.8 to 10.9 ns after rx_on with the VCO running.
     - start deck.
     - open after an enable from power-down, where both currents wait for the V-to-I (doc/records/cp_start.md; pending cp_start_enable)
   * - D7
     - The latency budget stopped at the pump pulse.
     - minor
     - V-to-I redrawn: a native-input folded-cascode OTA driving the pass gate, with an R_x and C_x branch (8.5 kOhm, 290 fF) that cancels the pass device's right-half-plane zero and the drawn pass drain's lag (doc/notes/vco-vi-pass-zero.md, doc/notes/vco-layout-ota-phase-margin.md).
     - stability deck, ugf_mhz.
     - stability met; unity gain under the 50 MHz aim at the hot corners: with the drawn arrays' wiring (pass gate 513 fF, pass drain 186 fF) the first compensation held only 31.3 to 50.0 deg, so the pass device was redrawn in two rows of its own with shared drains (pass drain 109 fF of wiring), the cascode widened to 24/0.35 and its bias diode to 4.2 um, the tail raised to 40 uA and the zero branch set to 8.5 kOhm and 290 fF (doc/notes/vco-layout-ota-phase-margin.md); on the extracted VCO 61.0 deg worst (ff_cold) over the five corners (``signoff run signoff/vco.toml``), unity gain 28.7 to 103.0 MHz (27 to 44 MHz at ss_hot and ff_hot)
   * - E1
     - The ring's drift comes from its trip levels (an overlap of 0.30 V at ss, 1.8 V, 27 C growing to 0.47 V at ss, 1.62 V, -40 C carries +14 of the -14.3 %), and the drawn tile's 3 fF ring capacitors made the extracted trim_drift -18.7 % at ss_hot.
     - major
     - The analysis is written down (doc/notes/ring-analysis.md): the cell must trip at one level in both directions, hand a sharp edge on, copy I_osc at the reference's drain voltage and keep its bias nodes light. Two of the review's terms were run again on the present cell with the drawn tile's ring wiring (the overlap growing when cold, the falling edges 156 ps longer at tt, 1.98 V, 85 C). The ring table is now taken on the drawn tile (``make ring`` with the extracted wire loads of the ring nodes, cells and layout of commit 9d8ff42): -9.09 % at tt, -14.34 % at ss, -8.05 % at ff, worst of each. No new cell in this round.
     - ``make ring`` (doc/ring-ratio.md); trim bench; acquire at ss_cold.
     - open: the ring's redesign follows the model and logic (pending trim_drift, ring_ratio)
   * - E2
     - Attempts 2 and 3 ran neither the trim bench nor the acquisition at ss_cold, and attempt 3 was set aside for a wander that was device bypass's.
     - major
     - Attempt 3 finished with bypass off in the present VCO with the drawn tile's ring wiring (commit 72c53b3, schematic): ring ratio +2.17 / -4.85 / -2.09 % worst at tt / ss / ff, trim_drift -7.68 % at ss_hot (``signoff sim`` trim), 12 and 13 errors at ss_cold (``signoff sim`` acquire), so the first cut stays (doc/notes/ring-attempt-3.md). Attempts 1 and 2 have not run the trim bench at ss_hot and the acquisition at ss_cold with bypass off, so no row is called out of reach.
     - pending rows trim_drift, acquire, wake, ring_ratio.
     - answered in the pending list: the rows stay open, not out of reach
   * - E3
     - Device bypass moves the ring's period by 0.4 to 1 % and made one cell's period wander.
     - major
     - Bypass off in every transient of every bench, search and record (the configurations' [spice] options, the decks that tools/macro.py writes, the records' headers). The macro's cap stays 0.1 ns: on the VCO alone 0.2 ns read the ring 0.61 % slow at tt against 50 ps and 0.1 ns 0.058 % (scratch windows, extracted VCO).
     - ``make step_convergence`` (doc/records/step_convergence.md).
     - answered: with the 0.1 ns cap halved the ring moves +0.057 % (tt) and +0.055 % (ff_cold), and the acquisition's errors (0) and lock (11 and 10 UI) are the same at both caps (cells and layouts of commit 8dfdb83)
   * - E4
     - CI does not fit two cores: about 420 CPU minutes, 541 run-minutes on 8 cores.
     - major
     - ctrl in hand-written static CMOS (222 MOS in place of 434; a 0.3 us macro transient at tt takes 0.62 to 0.80 of the time, doc/notes/ctrl-static-cmos.md); the search from the logic's first two steps and a bracket (three to five windows in place of seven) of 12 periods after 40 ns in place of 16 after 100 ns; the acquire burst ends at 250 UI; the wake bench without retried wakes, with a shorter second burst; bench pins through buf_1. ``.ci/run`` prints the run times from signoff's logs (tools/ci_time.py) and fails when they cannot be read.
     - the run times that ``.ci/run`` prints; doc/notes/ci-time.md.
     - open: see R10; the run times by bench are in doc/notes/ci-time.md
   * - E5
     - The wake bench loses its figures when the phase cannot be set (ss_hot), and set the worst phase while I_vi was near twice its final value.
     - major
     - The nominal wake's figures print first; the worst phase comes from the nominal wake's data clock from 20 UI after enable, a line through eight edges (tools/phase.py, settled_edge); no retried wakes (doc/notes/wake-phase-first-edges.md).
     - wake bench at every corner; tests/test_phase.py.
     - answered: the wake bench printed its figures at every corner, nominal and worst phase: 0 and 0 errors at tt, ss_hot, ff_cold and ff_hot, 20 and 21 at ss_cold (CI of commit 3969f52); the phase code's tests (tests/test_phase.py) pass
   * - E6
     - The V-to-I and the pump start too slowly for the wake.
     - major
     - None in this round. The start record now runs on the extracted VCO and pump and takes the currents at their ports (doc/records/cp_start.md): I_vi settles in 110.8 to 187.7 ns after an enable, I_dn follows I_up within 5 % in 112.8 to 189.9 ns (not at ss_cold), and after rx_on with the VCO running in 41.7 to 267.5 ns, because the up path's nodes discharge from vdd into vctrl and kick the pass gate (doc/notes/cp-start-extracted.md).
     - ``make cp_start``; wake.
     - open (pending vi_start, cp_start_enable)
   * - E7
     - The stability row has one degree to spare, and its deck drove vctrl from an ideal source with the phase reference at 1 kHz.
     - major
     - The decks drive vctrl through the loop filter and take the reference at 0.1 Hz; with them the V-to-I read 59.4 deg at ff_cold, and the zero branch was retuned (R_x 6.5 kOhm, C_x 340 fF, drawn): 63.1 deg worst on the extracted VCO (doc/notes/vi-stability-loop-filter.md). The 65 deg target is not reached by R_x and C_x alone.
     - stability rows; ``make stability_mismatch`` (doc/records/stability_mismatch.md).
     - open: the rows are met (63.1 deg worst in the macro at ff_hot and on the VCO's extraction at ss_cold, CI of commit 3969f52), but over 30 mismatch samples at ibias 9 and 11 uA at ff_cold 15 of 60 samples fall under 60 deg, worst 53.0 deg, and at the crossed corner ff, 1.62 V, 85 C the V-to-I holds 38.5 deg (doc/crossed-corners.md); the V-to-I's retune goes with the ring's redesign (pending stability_margin)
   * - E8
     - Records and claims describe older cells (idle walk, ring table, start record, crossed corners, -27 % in the pending list).
     - minor
     - Rerun on the present cells, each naming its commit: the idle walk (doc/idle-walk.md), the start record (doc/records/cp_start.md), the ring table on the drawn tile (doc/ring-ratio.md), the crossed corners (doc/crossed-corners.md). The pending list and README cite the records' figures.
     - a reading of the records against the commits.
     - answered: the idle walk (cells and layouts of commit 7eeaf46), the ring table (cells and layout of commit 9d8ff42), the start record (commit 13e8db7) and the crossed corners (commit ee34e16) were made on the VCO, pump and layouts as they stand (git diff of cells/ and layout/ since each: none, or ctrl alone, which neither the start deck nor the ring bench holds); the pending list, the README and this table were read against them
   * - E9
     - The plan's trim budget cannot be met: 63 steps of at most 1.2 % span 75.6 %, short of -38 % to +38 %.
     - minor
     - The budget is a span of at least 74 % with the LSB at most 1.2 % and 4 codes spare at each process's searched code. The DAC spans -36.9 to +38.1 % (75.0 %) with an LSB of 1.19 % (doc/notes/vco-dac-range.md).
     - trim rows.
     - answered: span 75.0 %, LSB 1.19 %; the searched codes run from 14 (ff) to 54 (ss) (CI of commit 3969f52), 9 or more spare at each end, and from 13 to 55 at the crossed corners (doc/crossed-corners.md), 8 or more spare; the pending row on the range is gone
   * - F1
     - The documents placed the acquisition's miss at ss_cold alone; it also fails at typical transistors, 1.62 V, -40 C.
     - minor
     - Pending row and README name that crossing.
     - signoff/pending; README results.
     - answered in the documents; the row stays pending
