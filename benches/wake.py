"""wake: lock, idle the line while enabled, power down for 100 us, wake on a short burst.

1. The trim search at 1.8 V and 27 C on the run's process (tools/macro.py).
2. At the run's supply and temperature, from the field condition (C_lf at 0 V, rst_n pulsed), the
   macro locks on a first burst (160 bits of preamble, then 8b/10b data) sent at rate_ppm; the line
   then idles at 0 V differential for 10 us with the macro enabled (vitaclock design review, R6), en falls for
   100 us (the hold switch keeps vctrl on C_lf; vitaclock design review, R3 and R7), and en rises as a second
   burst begins: 40 bits of preamble, then 8b/10b data.
Prints errors (retimed bits wrong, missing or extra, 40 to 100 UI after enable) and wake_ui (the
first bit after enable from which every bit to 100 UI is right). Exits non-zero when a simulation
fails.
"""
import os
import sys

import numpy as np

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
    sim = ngshared.Session(os.path.join(wd, "ngspice.log"))

    deck = os.path.join(wd, "trim_search.sp")
    macro.vco_alone_deck(deck, vdd=1.8, temp=27)
    sim.command("source %s" % deck)
    code, n, f = macro.search(sim)
    print("search: code %d, %d edges in the gate" % (code, n))

    tb = pattern.bit_period(ppm)
    first = pattern.burst(160, 2, seed=1)
    second = pattern.burst(40, 11, seed=2)
    t_off = T0 + len(first) * tb + IDLE_S
    t_on = t_off + SLEEP_S
    leg = pattern.pwl(first, T0, tb, 0.05) + pattern.pwl(second, t_on, tb, 0.05)[1:]
    t_stop = t_on + (len(second) + 2) * tb
    lines = ["* vitaclock wake after a 100 us power-down"]
    lines += macro.header_lines()
    lines += macro.macro_lines(
        line_p="pwl(%s)" % pattern.pwl_text(leg),
        line_n="pwl(%s)" % pattern.pwl_text([(t, -v) for t, v in leg]))
    lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" % (
        T0, T0 + 0.1e-9, t_off, t_off + 0.1e-9, t_on, t_on + 0.1e-9))
    lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save rclk dout", ".end"]
    deck = os.path.join(wd, "wake.sp")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    sim.command("remcirc")
    sim.command("source %s" % deck)
    sim.command("tran %s %g 0 %s" % (macro.MAXSTEP_MACRO, t_stop, macro.MAXSTEP_MACRO))
    t = sim.vector("time")
    rclk = sim.vector("rclk")
    dout = sim.vector("dout")

    rises = edges.crossings(t, rclk, 0.3 * vdd, 0.7 * vdd, "rise")
    rises = rises[(rises > t_on) & (rises < t[-1] - tb)]
    rx = (np.interp(rises + 0.5 * tb, t, dout) > 0.5 * vdd).astype(int)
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
