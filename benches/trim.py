"""trim: the trim search at a converged step, the production pin sequence, and the drift over
supply and temperature (command bench; one run a process).

1. The search at 1.8 V and 27 C on the run's process, on the VCO alone at mid-range as test mode
   forces it, at the converged step setting (tools/macro.py). step_move_pct is the move of the
   frequency at the searched code when the cap is halved; at 0.1 % or more the bench fails.
   residue_pct is the frequency at the searched code against 100 MHz.
2. The whole macro in the production pin sequence (en=0, test=1; vitaclock design review, R5) at
   the searched code, at the run's corner: rclk must run (a zero count fails the bench), and
   test_count is its rising edges in 0.2 us.
3. The VCO alone at the searched code and mid-range at each end of the supply and temperature
   range, with the bench's own .temp and supply: drift_<vdd>_<temp>_pct against 100 MHz each, and
   drift_pct the one of largest magnitude.
Exits non-zero when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, macro, ngshared, search  # noqa: E402

PIN_RUN_S = 0.42e-6       # test raised at 20 ns; C_lf preset from 0 V within about 0.2 us
PIN_GATE = (0.2e-6, 0.4e-6)
ENDS = [(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)]
STEP_MOVE_MAX_PCT = 0.1


def error_pct(f):
    return (f / 100e6 - 1.0) * 100


def end_name(vdd, temp):
    return "drift_%d_%s_pct" % (round(vdd * 100), ("m%d" % -temp) if temp < 0 else "%d" % temp)


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    sim, code, f_trim = macro.searched_session(wd, macro.CONVERGED)

    # convergence: the searched code at half the cap, on the search's circuit
    f_half = macro.window(sim, code, 1.8, macro.HALVED)
    step_move = (f_half / f_trim - 1.0) * 100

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

    # ends of the supply and temperature range
    drift = {}
    for v_end, t_end in ENDS:
        name = end_name(v_end, t_end)
        macro.load_vco_alone(sim, os.path.join(wd, name[len("drift_"):-len("_pct")] + ".sp"),
                             v_end, t_end, code)
        drift[name] = error_pct(macro.window(sim, code, v_end, macro.CONVERGED))
    _, worst = search.largest_magnitude(drift)

    print("code = %d" % code)
    print("count = %d" % search.gate_count(f_trim))
    print("test_count = %d" % n_pins)
    print("step_move_pct = %.4f" % step_move)
    print("residue_pct = %.3f" % error_pct(f_trim))
    for name, value in drift.items():
        print("%s = %.3f" % (name, value))
    print("drift_pct = %.3f" % worst)
    if abs(step_move) >= STEP_MOVE_MAX_PCT:
        raise ngshared.SimError("the frequency at code %d moved %.3f %% when the cap was halved: "
                                "the trim figures are not converged" % (code, step_move))


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, edges.WaveformError, search.SearchError) as e:
        print("trim: %s" % e, file=sys.stderr)
        sys.exit(1)
