"""wake: lock, idle the line while enabled, power down for 100 us, wake on a short burst.

1. The trim search at 1.8 V and 27 C on the run's process (tools/macro.py).
2. At the run's supply and temperature, from the field condition (C_lf at 0 V, rst_n pulsed), the
   macro locks on a first burst (160 bits of preamble, then 8b/10b data) sent at rate_ppm; the line
   then idles at 0 V differential for 10 us with the macro enabled (vitaclock design review, R6), en
   falls for 100 us (the hold switch keeps vctrl on C_lf; vitaclock design review, R3 and R7), and en
   rises as a second burst begins: 40 bits of preamble, then 8b/10b data.
Three transients hand the state on, each starting from the last one's node voltages (.ic): the
burst and the idle to 0.1 us after en falls, at the 0.2 ns step cap of the other whole-macro
benches; the power-down to 0.1 us before en rises, at a 20 ns cap, where only the held control
voltage moves; the wake at 0.2 ns (doc/notes/wake-step-cap.md). A transient whose first values of
C_lf and vctrl are more than 1 mV from the last one's end fails the bench.
Prints errors (retimed bits wrong, missing or extra, 40 to 100 UI after enable), wake_ui (the first
bit after enable from which every bit to 100 UI is right), held_v (the voltage on C_lf 0.1 us after
en falls) and held_move_mv (its move over the power-down to 0.1 us before en rises).
Exits non-zero when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, errors, macro, ngshared, pattern  # noqa: E402

T0 = 60e-9
IDLE_S = 10e-6
SLEEP_S = 100e-6
MARGIN_S = 0.1e-6         # each hand-over this far from an edge of en
KEEP_S = 1e-9             # the stretch of the first transient that is kept
WINDOW = (40, 100)
HELD = "xdut.xlf.ctop"      # C_lf's top plate
HANDED = (HELD, "xdut.vctrl")  # checked at the start of each later transient against the last one's end


def pins(en):
    """The digital pins of one transient: en as given, rst_n high, test low."""
    return (macro.digital_input("en", en) + macro.digital_input("rst_n", "dc {vdd}")
            + macro.digital_input("test", "dc 0"))


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    ppm = float(macro.env("SIGNOFF_RATE_PPM", "0"))
    sim, code, _ = macro.searched_session(wd)

    tb = pattern.bit_period(ppm)
    first = pattern.burst(160, 2, seed=1)
    second = pattern.burst(40, 11, seed=2)
    t_off = T0 + len(first) * tb + IDLE_S
    t_on = t_off + SLEEP_S
    t1 = t_off + MARGIN_S          # end of the first transient
    t2 = t_on - MARGIN_S           # end of the second

    # 1: the first burst and the enabled idle, from the field condition
    lines = ["* vitaclock wake, 1 of 3: lock on a burst, idle enabled, en falls"]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(first, T0, tb, 0.05)))
    lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        T0, T0 + 0.1e-9, t_off, t_off + 0.1e-9))
    lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save all", ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_1.sp"), lines, t1, t_keep=t1 - KEEP_S)
    state = macro.node_state(sim)

    # 2: the power-down
    lines = ["* vitaclock wake, 2 of 3: power-down"]
    lines += macro.header_lines()
    lines += macro.macro_lines()
    lines += pins("dc 0")
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines) + [".save all", ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_2.sp"), lines, t2 - t1, maxstep=macro.MAXSTEP_SLEEP)
    macro.handed_on(sim, state, HANDED)
    state2 = macro.node_state(sim)

    # 3: the wake, en rising as the second burst begins (MARGIN_S into this transient)
    lines = ["* vitaclock wake, 3 of 3: en rises as the second burst begins"]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(second, MARGIN_S, tb, 0.05)))
    lines += pins("pwl(0 0 %g 0 %g {vdd})" % (MARGIN_S, MARGIN_S + 0.1e-9))
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state2, lines) + [".save rclk dout %s" % " ".join(HANDED), ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake_3.sp"), lines, MARGIN_S + (len(second) + 2) * tb)
    macro.handed_on(sim, state2, HANDED)

    rises, rx = macro.retimed_bits(sim, vdd, tb, after=MARGIN_S)
    errs, lat, lock = errors.judge(second, rises, rx, MARGIN_S, tb, WINDOW[0], WINDOW[1])
    print("code = %d" % code)
    print("latency_ui = %d" % lat)
    print("errors = %d" % errs)
    print("wake_ui = %d" % lock)
    print("held_v = %.4f" % state[HELD])
    print("held_move_mv = %.3f" % ((state2[HELD] - state[HELD]) * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, errors.RecordError, edges.WaveformError) as e:
        print("wake: %s" % e, file=sys.stderr)
        sys.exit(1)
