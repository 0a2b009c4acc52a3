"""acquire: trim search, then the macro from the field condition on one burst (command bench).

1. The trim search at 1.8 V and 27 C on the run's process, on the VCO alone at the macro's own
   step setting (tools/macro.py), so that the code carries no error of the step into the macro.
2. The macro at the run's supply and temperature, from the field condition (vitaclock design
   review, R7): C_lf at 0 V, rst_n pulsed low, trim[] at the searched code, en raised as the burst
   begins. The burst: 160 bits of alternating preamble, then 8b/10b data opening with K28.5
   (seeded), at 100 Mb/s offset by rate_ppm, from the 50 ohm a leg source with 1 ns edges.
Prints (name = value):
   code          the searched trim code
   errors        retimed bits that differ from those sent, 160 to 240 UI after preamble start
                 (missing or extra bits count)
   lock_ui       the first bit after preamble start from which every bit to 240 UI is right
   residual_pct  rclk frequency error from the line rate, mean over 150 to 170 UI
   power_mw      vdd times the mean supply current over 180 to 240 UI (locked, on data)
   latency_ui    the whole-bit latency that the error count aligned by
Exits non-zero when a simulation fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import edges, errors, macro, ngshared, pattern, search  # noqa: E402

PREAMBLE = 160
DATA_BYTES = 8            # 8b/10b bytes after K28.5: the burst runs to 250 UI, 10 past the window
SEED = 1                  # data bytes
T0 = 60e-9                # preamble start; rst_n low until 20 ns
WINDOW = (160, 240)


def acquisition(sim, wd, code, vdd, ppm, step=macro.MACRO):
    """The macro from the field condition on the burst at the searched code; returns its figures.
    A record may give another step cap."""
    tb = pattern.bit_period(ppm)
    bits = pattern.burst(PREAMBLE, DATA_BYTES, SEED)
    lines = macro.field_deck("vitaclock acquisition from the field condition", bits, T0, tb, code,
                             ["rclk", "dout", "i(vdd)"])
    macro.run_macro(sim, os.path.join(wd, "acquire.sp"), lines, T0 + (len(bits) + 2) * tb, maxstep=step)

    rises, rx = macro.retimed_bits(sim, vdd, tb)
    errs, lat, lock = errors.judge(bits, rises, rx, T0, tb, WINDOW[0], WINDOW[1])
    t = sim.vector("time")
    f_rclk = edges.frequency(t, sim.vector("rclk"), 0.3 * vdd, 0.7 * vdd, T0 + 150 * tb, T0 + 170 * tb)
    idd = -sim.vector("i(vdd)")
    sel = (t >= T0 + 180 * tb) & (t < T0 + 240 * tb)
    i_mean = np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return dict(latency_ui=lat, code=code, errors=errs, lock_ui=lock,
                residual_pct=(f_rclk * tb - 1.0) * 100, power_mw=vdd * i_mean * 1e3)


def main():
    wd = macro.env("SIGNOFF_DIR")
    vdd = float(macro.env("SIGNOFF_VDD"))
    ppm = float(macro.env("SIGNOFF_RATE_PPM", "0"))
    sim, code, _ = macro.searched_session(wd, macro.MACRO)
    r = acquisition(sim, wd, code, vdd, ppm)
    print("latency_ui = %d" % r["latency_ui"])
    print("code = %d" % r["code"])
    print("errors = %d" % r["errors"])
    print("lock_ui = %d" % r["lock_ui"])
    print("residual_pct = %.3f" % r["residual_pct"])
    print("power_mw = %.4f" % r["power_mw"])


if __name__ == "__main__":
    try:
        main()
    except (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError) as e:
        print("acquire: %s" % e, file=sys.stderr)
        sys.exit(1)
