"""wake: lock, idle the line while enabled, power down for 100 us, wake on a short burst.

1. The trim search at 1.8 V and 27 C on the run's process (tools/macro.py).
2. At the run's supply and temperature, from the field condition (C_lf at 0 V, rst_n pulsed), the
   macro locks on a first burst (160 bits of preamble, then 8b/10b data) sent at rate_ppm; the line
   then idles at 0 V differential for 10 us with the macro enabled (vitaclock design review, R6), en falls for
   100 us (the hold switch keeps vctrl on C_lf; vitaclock design review, R3 and R7), and en rises as a second
   burst begins: 40 bits of preamble, then 8b/10b data.
Prints errors (retimed bits wrong, missing or extra, 40 to 100 UI after enable) and wake_ui (the
first bit after enable from which every bit to 100 UI is right). The transient runs at a 5 ns step
cap, not the 0.2 ns of the other whole-macro benches (doc/notes/wake-step-cap.md): its figures are
coarser, and an error here may be the simulator's. Exits non-zero when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, errors, macro, ngshared, pattern  # noqa: E402

T0 = 60e-9
IDLE_S = 10e-6
SLEEP_S = 100e-6
WINDOW = (40, 100)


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
    leg = pattern.pwl(first, T0, tb, 0.05) + pattern.pwl(second, t_on, tb, 0.05)[1:]
    lines = ["* vitaclock wake after a 100 us power-down"]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(leg))
    lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" % (
        T0, T0 + 0.1e-9, t_off, t_off + 0.1e-9, t_on, t_on + 0.1e-9))
    lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save rclk dout", ".end"]
    macro.run_macro(sim, os.path.join(wd, "wake.sp"), lines, t_on + (len(second) + 2) * tb,
                    maxstep=macro.MAXSTEP_WAKE)

    rises, rx = macro.retimed_bits(sim, vdd, tb, after=t_on)
    errs, lat, lock = errors.judge(second, rises, rx, t_on, tb, WINDOW[0], WINDOW[1])
    print("code = %d" % code)
    print("latency_ui = %d" % lat)
    print("errors = %d" % errs)
    print("wake_ui = %d" % lock)


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, errors.RecordError, edges.WaveformError) as e:
        print("wake: %s" % e, file=sys.stderr)
        sys.exit(1)
