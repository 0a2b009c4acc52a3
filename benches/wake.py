"""wake: lock, idle the line 16 UI while enabled, power down for 100 us, wake on a short burst at
the nominal phase and at the worst.

1. The trim search at 1.8 V and 27 C on the run's process, at the macro's own step setting
   (tools/macro.py).
2. At the run's supply and temperature, from the field condition (C_lf at 0 V, rst_n pulsed), the
   macro locks on a first burst (160 bits of preamble, then 8b/10b data) sent at rate_ppm. The line
   then idles at 0 V differential with the macro enabled for 16 UI after the burst's last bit, as
   the integration contract allows (vitaclock architecture, section 2), and en falls for 100 us.
3. The wake runs twice from the same held state, en rising at the same instant: at the nominal
   phase, where the second burst (40 bits of preamble, then 8b/10b data) begins as en rises; and at
   the worst phase (vitaclock design review, C7), where the burst is shifted so that the receiver's
   output crosses zero on the data sampler's clock edges at the start of the wake, with an 18 mV
   differential offset added on the line, so that the data sampler reads D = Dp on the preamble.
   The shift is measured on the nominal wake (the receiver's output crossings against the data
   sampler's first clock edges) and corrected on the worst wake itself.
The transients hand the state on, each starting from a last one's node voltages (.ic): the burst
and the idle to 0.1 us after en falls, at the 0.1 ns step cap of the other whole-macro benches; the
power-down to 0.1 us before en rises, at a 20 ns cap, where only the held control voltage moves;
each wake at 0.1 ns (doc/notes/wake-step-cap.md). A transient whose first values of C_lf and vctrl
are more than 1 mV from the end of the one it starts from fails the bench.
Prints errors (the worse of errors_nominal and errors_worst: retimed bits wrong, missing or extra,
40 to 100 UI after enable), wake_ui_nominal and wake_ui_worst (the first bit after enable from
which every bit to 100 UI is right), worst_shift_ui, worst_miss_ui (the data clock's first edges
from the receiver's crossings in the worst wake, measured as the shift was; the worst wake is run
again with the shift corrected by it, at most three runs in all, and beyond 0.02 UI the bench
fails), worst_runs, held_v (the voltage on C_lf 0.1 us after en falls) and held_move_mv (its move
over the power-down to 0.1 us before en rises).
Exits non-zero when a simulation fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, errors, macro, ngshared, pattern, phase, search  # noqa: E402

T0 = 60e-9
IDLE_UI = 16
SLEEP_S = 100e-6
MARGIN_S = 0.1e-6         # each hand-over this far from an edge of en
KEEP_S = 1e-9             # the stretch of the first transient that is kept
WINDOW = (40, 100)
LINE_OFFSET = 0.018
# The worst phase is set by the data sampler's first two clock edges from half a bit after enable,
# ahead of the detector's first pump pulse: over four edges the loop had already moved the clock by
# 0.09 UI at tt, so the worst wake missed the crossings.
PHASE_EDGES = 2
DELAY_BITS = (8, 24)      # preamble transitions that set the receiver's delay
MISS_MAX_UI = 0.02
WORST_ATTEMPTS = 3
HELD = "xdut.xlf.ctop"      # C_lf's top plate
HANDED = (HELD, "xdut.vctrl")  # checked at the start of each later transient against the last one's end
SAMPLER = ("xdut.sclk_d", "xdut.rxop", "xdut.rxon")


def pins(en):
    """The digital pins of one transient: en as given, rst_n high, test low."""
    return (macro.digital_input("en", en) + macro.digital_input("rst_n", "dc {vdd}")
            + macro.digital_input("test", "dc 0"))


def wake(sim, wd, name, state, code, bits, tb, shift, offset, save):
    """One wake from the held state: en rises at MARGIN_S, the burst begins `shift` later."""
    t_burst = MARGIN_S + shift
    lines = ["* vitaclock wake, %s" % name]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(bits, t_burst, tb, 0.05), offset))
    lines += pins("pwl(0 0 %g 0 %g {vdd})" % (MARGIN_S, MARGIN_S + 0.1e-9))
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines)
    lines += [".save rclk dout %s" % " ".join(HANDED + save), ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_%s.sp" % name), lines,
                    t_burst + (len(bits) + 2) * tb)
    macro.handed_on(sim, state, HANDED)
    vdd = float(macro.env("SIGNOFF_VDD"))
    rises, rx = macro.retimed_bits(sim, vdd, tb, after=MARGIN_S)
    errs, _, lock = errors.judge(bits, rises, rx, t_burst, tb, WINDOW[0], WINDOW[1])
    return errs, lock


def sampler_edges(sim, vdd, tb, t_burst):
    """The receiver's output crossings over preamble bits DELAY_BITS, and the data sampler's first
    PHASE_EDGES clock edges from half a bit after enable, of the last wake."""
    t = sim.vector("time")
    diff = sim.vector(SAMPLER[1]) - sim.vector(SAMPLER[2])
    cross = np.concatenate([edges.crossings(t, diff, -0.02, 0.02, "rise"),
                            edges.crossings(t, diff, -0.02, 0.02, "fall")])
    lo, hi = (t_burst + n * tb for n in DELAY_BITS)
    cross = cross[(cross >= lo) & (cross < hi)]
    if len(cross) < DELAY_BITS[1] - DELAY_BITS[0] - 2:
        raise edges.WaveformError("the receiver's output makes %d crossings over preamble bits %d to %d"
                                  % (len(cross), DELAY_BITS[0], DELAY_BITS[1]))
    clock = edges.crossings(t, sim.vector(SAMPLER[0]), 0.3 * vdd, 0.7 * vdd, "rise")
    clock = clock[clock >= MARGIN_S + 0.5 * tb][:PHASE_EDGES]
    if len(clock) < PHASE_EDGES:
        raise edges.WaveformError("the data sampler's clock makes %d edges after enable" % len(clock))
    return cross, clock


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    ppm = float(macro.env("SIGNOFF_RATE_PPM", "0"))
    sim, code, _ = macro.searched_session(wd, macro.MACRO)

    tb = pattern.bit_period(ppm)
    first = pattern.burst(160, 2, seed=1)
    second = pattern.burst(40, 11, seed=2)
    t_off = T0 + (len(first) + IDLE_UI) * tb
    t_on = t_off + SLEEP_S
    t1 = t_off + MARGIN_S          # end of the first transient
    t2 = t_on - MARGIN_S           # end of the power-down

    # lock, enabled idle, en falls
    lines = ["* vitaclock wake, lock on a burst, idle enabled, en falls"]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(first, T0, tb, 0.05)))
    lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        T0, T0 + 0.1e-9, t_off, t_off + 0.1e-9))
    lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save all", ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_lock.sp"), lines, t1, t_keep=t1 - KEEP_S)
    state = macro.node_state(sim)

    # power-down
    lines = ["* vitaclock wake, power-down"]
    lines += macro.header_lines()
    lines += macro.macro_lines()
    lines += pins("dc 0")
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines) + [".save all", ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_sleep.sp"), lines, t2 - t1, maxstep=macro.MAXSTEP_SLEEP)
    macro.handed_on(sim, state, HANDED)
    held = macro.node_state(sim)

    # the two wakes from the held state
    errs_nom, lock_nom = wake(sim, wd, "nominal", held, code, second, tb, 0.0, 0.0, SAMPLER)
    shift = phase.crossing_shift(*sampler_edges(sim, vdd, tb, MARGIN_S), MARGIN_S, tb)

    # the shift corrected from the worst wake itself until its data clock samples on the crossings
    for attempt in range(1, WORST_ATTEMPTS + 1):
        errs_worst, lock_worst = wake(sim, wd, "worst_%d" % attempt, held, code, second, tb, shift,
                                      LINE_OFFSET, SAMPLER)
        cross, clock = sampler_edges(sim, vdd, tb, MARGIN_S + shift)
        miss = phase.crossing_shift(cross, clock, MARGIN_S + shift, tb) / tb
        miss = miss - 1.0 if miss > 0.5 else miss
        if abs(miss) <= MISS_MAX_UI or attempt == WORST_ATTEMPTS:
            break
        shift = (shift + miss * tb) % tb

    print("code = %d" % code)
    print("errors_nominal = %d" % errs_nom)
    print("errors_worst = %d" % errs_worst)
    print("errors = %d" % max(errs_nom, errs_worst))
    print("wake_ui_nominal = %d" % lock_nom)
    print("wake_ui_worst = %d" % lock_worst)
    print("worst_shift_ui = %.3f" % (shift / tb))
    print("worst_miss_ui = %.4f" % miss)
    print("worst_runs = %d" % attempt)
    print("held_v = %.4f" % state[HELD])
    print("held_move_mv = %.3f" % ((held[HELD] - state[HELD]) * 1e3))
    if abs(miss) > MISS_MAX_UI:
        raise ngshared.SimError("the worst wake's data clock sampled %.3f UI from the crossings" % miss)


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError) as e:
        print("wake: %s" % e, file=sys.stderr)
        sys.exit(1)
