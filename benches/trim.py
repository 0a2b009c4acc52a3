"""trim: the trim search, the production pin sequence, and the drift over supply and temperature.

1. The search at 1.8 V and 27 C on the run's process, on the VCO alone at mid-range as test mode
   forces it: six binary steps and the rounding window (tools/macro.py). residue_pct is the
   free-running frequency at the searched code, from the clock edges of its count window, against
   100 MHz.
2. The whole macro in the production pin sequence (en=0, test=1; design review, R5) at the searched
   code, at the run's supply and temperature: rclk must run (a zero count fails the bench), and
   test_count is its rising edges in 0.2 us.
3. The VCO alone at the same code and mid-range at the run's supply and temperature: drift_pct is
   the error of its frequency from 100 MHz over the 2.56 us gate.
Exits non-zero when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, macro, ngshared  # noqa: E402

PIN_RUN_S = 0.42e-6       # test raised at 20 ns; C_lf preset from 0 V within about 0.2 us
PIN_GATE = (0.2e-6, 0.4e-6)


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    temp = float(macro.env("SIGNOFF_TEMP"))
    sim, code, f_trim = macro.searched_session(wd)

    # production pin sequence on the whole macro
    lines = ["* vitaclock test mode from its pins: en=0, test=1"]
    lines += macro.header_lines()
    lines += macro.macro_lines()
    lines += macro.digital_input("en", "dc 0")
    lines += macro.digital_input("rst_n", "dc {vdd}")
    lines += macro.digital_input("test", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += macro.trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save rclk", ".end"]
    macro.run_macro(sim, os.path.join(wd, "test_pins.sp"), lines, PIN_RUN_S)
    n_pins = edges.count(sim.vector("time"), sim.vector("rclk"), 0.3 * vdd, 0.7 * vdd, *PIN_GATE)
    if n_pins == 0:
        raise ngshared.SimError("rclk does not run in test mode from the pins (en=0, test=1)")

    deck = os.path.join(wd, "trim_corner.sp")
    macro.vco_alone_deck(deck, vdd=vdd, temp=temp, code=code)
    sim.command("remcirc")
    sim.command("source %s" % deck)
    n_run, f_run = macro.count_window(sim, code, vdd)
    print("code = %d" % code)
    print("test_count = %d" % n_pins)
    print("count_run = %d" % n_run)
    print("residue_pct = %.3f" % ((f_trim / 100e6 - 1.0) * 100))
    print("drift_pct = %.3f" % ((f_run / 100e6 - 1.0) * 100))


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, edges.WaveformError) as e:
        print("trim: %s" % e, file=sys.stderr)
        sys.exit(1)
