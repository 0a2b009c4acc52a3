"""wake: errors after a 100 us power-down from the locked state, woken at the nominal phase and at
the worst (command bench).

The macro locks from the field condition on a first burst at rate_ppm (160 bits of preamble, the
acquisition's lock point, then K28.5 and one data byte), the line idles at 0 V differential for
16 UI with en high (the integration contract, vitaclock architecture, section 2), and en falls for
100 us. Both wakes start from that held state with en rising at the same instant: the nominal one
as the second burst (40 bits of preamble, then 8b/10b data) begins, the worst one with the burst
delayed and an 18 mV differential offset on the line (vitaclock design review, C7).

The worst wake's delay puts the receiver's preamble crossings on the data sampler's clock as the
nominal wake had it from 20 UI after enable, where I_vi has settled and the loop has locked (a line
through eight edges), so it is about half a UI. The ring restarts from its clamp at the same
instant in both wakes and runs the same edges while I_vi settles, so the two wakes bring the
settled clock out about half a UI apart on the eye: the worst wake's comes out on the crossings
where the nominal wake's came out on the eye's centre, and the nearer of the two within about a
quarter UI of them.

Prints (name = value), the held and nominal figures before any step that can fail on the phase:
   code             the searched trim code
   held_v           C_lf 0.1 us after en falls
   held_move_mv     its move over the power-down, to 0.1 us before en rises
   errors_nominal   retimed bits wrong, missing or extra, 40 to 100 UI after enable
   wake_ui_nominal  the first bit after enable from which every bit to 100 UI is right
   worst_shift_ui   the worst wake's burst delay
   errors_worst, wake_ui_worst
   errors           the worse of errors_nominal and errors_worst
Exits non-zero when a simulation fails or the worst phase cannot be set.
"""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, errors, macro, ngshared, pattern, phase, search  # noqa: E402

T0 = 60e-9
PREAMBLE_FIRST = 160
DATA_FIRST = 1
PREAMBLE_SECOND = 40
IDLE_UI = 16
SLEEP_S = 100e-6
MARGIN_S = 0.1e-6         # each hand-over this far from an edge of en
KEEP_S = 1e-9             # the stretch of the lock transient that is stored
WINDOW = (40, 100)
LATENCY_MAX = 12          # the error counter's latencies, 0 to 12 bits
# The record ends where the counter can still align the window's last bit at its largest latency,
# and the burst runs past that end, so no latency sees the line idle.
RECORD_UI = WINDOW[1] + LATENCY_MAX + 2
DATA_SECOND = 7
LINE_OFFSET = 0.018
SETTLED_UI = 20           # I_vi settles in up to 173 ns after enable (extracted VCO)
SETTLED_EDGES = 8
DELAY_BITS = (8, 24)      # preamble transitions that set the receiver's delay
HELD = "xdut.xlf.ctop"      # C_lf's top plate
HANDED = (HELD, "xdut.vctrl")  # checked at the start of each later transient against the last one's end
SAMPLER = ("xdut.sclk_d", "xdut.rxop", "xdut.rxon")


def show(name, fmt, value):
    print(("%s = " + fmt) % (name, value), flush=True)


def timed(name, run, t_sim=None):
    start = time.process_time()
    result = run()
    spent = "%.0f s of CPU" % (time.process_time() - start)
    if t_sim is not None:
        spent = "%.3f us simulated in %s" % (t_sim * 1e6, spent)
    print("%s: %s" % (name, spent), flush=True)
    return result


def pins(en):
    """The digital pins of one transient: en as given, rst_n high, test low."""
    return (macro.digital_input("en", en) + macro.digital_input("rst_n", "dc {vdd}")
            + macro.digital_input("test", "dc 0"))


def wake(sim, wd, name, state, code, bits, tb, shift, offset, save=()):
    """One wake from the held state: en rises at MARGIN_S, the burst begins `shift` later.
    Returns errors and the wake bit."""
    t_burst = MARGIN_S + shift
    t_stop = t_burst + RECORD_UI * tb
    lines = ["* vitaclock wake, %s" % name]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(bits, t_burst, tb, 0.05), offset))
    lines += pins("pwl(0 0 %g 0 %g {vdd})" % (MARGIN_S, MARGIN_S + 0.1e-9))
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines)
    lines += [".save rclk dout %s" % " ".join(HANDED + tuple(save)), ".end"]
    timed("wake %s" % name,
          lambda: macro.run_macro(sim, os.path.join(wd, "wake_%s.sp" % name), lines, t_stop), t_stop)
    macro.handed_on(sim, state, HANDED)
    vdd = float(macro.env("SIGNOFF_VDD"))
    rises, rx = macro.retimed_bits(sim, vdd, tb, after=MARGIN_S)
    errs, _, lock = errors.judge(bits, rises, rx, t_burst, tb, WINDOW[0], WINDOW[1],
                                 max_latency=LATENCY_MAX)
    return errs, lock


def crossings_and_clock(sim, vdd, tb, t_burst):
    """The receiver's output crossings over preamble bits DELAY_BITS, and the data sampler's
    settled clock edge SETTLED_UI after enable, of the nominal wake."""
    t = sim.vector("time")
    diff = sim.vector(SAMPLER[1]) - sim.vector(SAMPLER[2])
    cross = edges.crossings(t, diff, -0.02, 0.02, "rise").tolist()
    cross += edges.crossings(t, diff, -0.02, 0.02, "fall").tolist()
    lo, hi = (t_burst + n * tb for n in DELAY_BITS)
    cross = [c for c in cross if lo <= c < hi]
    if len(cross) < DELAY_BITS[1] - DELAY_BITS[0] - 2:
        raise edges.WaveformError("the receiver's output makes %d crossings over preamble bits %d to %d"
                                  % (len(cross), DELAY_BITS[0], DELAY_BITS[1]))
    clock = edges.crossings(t, sim.vector(SAMPLER[0]), 0.3 * vdd, 0.7 * vdd, "rise")
    return cross, phase.settled_edge(clock, MARGIN_S + SETTLED_UI * tb, SETTLED_EDGES)


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    ppm = float(macro.env("SIGNOFF_RATE_PPM", "0"))
    sim, code, _ = timed("search", lambda: macro.searched_session(wd, macro.MACRO))
    show("code", "%d", code)

    tb = pattern.bit_period(ppm)
    first = pattern.burst(PREAMBLE_FIRST, DATA_FIRST, seed=1)
    second = pattern.burst(PREAMBLE_SECOND, DATA_SECOND, seed=2)
    t_off = T0 + (len(first) + IDLE_UI) * tb
    t_on = t_off + SLEEP_S
    t1 = t_off + MARGIN_S          # end of the lock transient
    t2 = t_on - MARGIN_S           # end of the power-down

    # lock, enabled idle, en falls
    # Every node is saved for the hand-over, but tran's start time stores only the last KEEP_S.
    lines = ["* vitaclock wake, lock on a burst, idle enabled, en falls"]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(first, T0, tb, 0.05)))
    lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        T0, T0 + 0.1e-9, t_off, t_off + 0.1e-9))
    lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save all", ".end"]
    timed("lock", lambda: macro.run_macro(sim, os.path.join(wd, "wake_lock.sp"), lines, t1,
                                          t_keep=t1 - KEEP_S), t1)
    state = macro.node_state(sim)
    show("held_v", "%.4f", state[HELD])

    # power-down
    # Stored from its start for the hand-over check: about 5,000 points at the 20 ns cap.
    lines = ["* vitaclock wake, power-down"]
    lines += macro.header_lines()
    lines += macro.macro_lines()
    lines += pins("dc 0")
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines) + [".save all", ".end"]
    timed("power-down", lambda: macro.run_macro(
        sim, os.path.join(wd, "wake_sleep.sp"), lines, t2 - t1, maxstep=macro.MAXSTEP_SLEEP), t2 - t1)
    macro.handed_on(sim, state, HANDED)
    held = macro.node_state(sim)
    show("held_move_mv", "%.3f", (held[HELD] - state[HELD]) * 1e3)

    # nominal wake
    errs_nominal, wake_nominal = wake(sim, wd, "nominal", held, code, second, tb, 0.0, 0.0,
                                        SAMPLER)
    show("errors_nominal", "%d", errs_nominal)
    show("wake_ui_nominal", "%d", wake_nominal)

    # worst wake
    cross, clock = crossings_and_clock(sim, vdd, tb, MARGIN_S)
    shift = phase.crossing_shift(cross, [clock], MARGIN_S, tb)
    show("worst_shift_ui", "%.3f", shift / tb)
    errs_worst, wake_worst = wake(sim, wd, "worst", held, code, second, tb, shift, LINE_OFFSET)
    show("errors_worst", "%d", errs_worst)
    show("wake_ui_worst", "%d", wake_worst)
    show("errors", "%d", errors.worse(errs_nominal, errs_worst))


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError) as e:
        print("wake: %s" % e, file=sys.stderr)
        sys.exit(1)
