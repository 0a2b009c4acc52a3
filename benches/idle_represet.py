"""idle_represet: the re-preset by rst_n after a long enabled idle, at tt (recorded make target, not a
signoff bench).

The integration contract lets en stay high on an idle line for longer than 16 UI only if rst_n is
pulsed as the next burst begins, so that the macro acquires as from the field condition (vitaclock
architecture, section 2). Each sample searches its own trim code (macro step setting), locks from
the field condition on a first burst, and idles at 0 V differential with en high for IDLE_S, where
the loop walks, then takes a second burst with rst_n pulsed low for 20 ns as it begins, all in one
transient. Errors are counted as the acquire bench counts them. The samples are the nominal run and the mismatch sample whose idle walk was the largest in
the idle-walk record (seed 10). The table is written to doc/records/idle_represet.md.
"""
import os
import sys

import numpy


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, errors, macro, ngshared, pattern, records, search  # noqa: E402

SAMPLES = [None, 10]
CELLS = ["bias", "rx", "sampler", "bbpd", "cp", "lf", "vco", "ctrl"]
T0 = 60e-9
FIRST = (100, 2)          # preamble bits, 8b/10b bytes
SECOND = (160, 10)        # as the acquire bench's burst
IDLE_S = 3e-6
PULSE_S = 20e-9
FIRST_WINDOW = (80, 130)
TAIL_UI = 16              # the first burst's edges are judged to this far into the idle (latency)
WINDOW = (160, 240)
HELD = "xdut.xlf.ctop"
RESULT = os.path.join(ROOT, "doc", "records", "idle_represet.md")
EXPECTED = (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError)


def run_sample(seed):
    name = "seed%02d" % seed if seed else "nominal"

    def write_inputs(header, netlist):
        with open(header, "w") as f:
            f.write(records.header("tt", seed or 1, mismatch=bool(seed)))
        with open(netlist, "w") as f:
            f.write(records.netlist(CELLS))

    def body(wd, log):
        sim, code, _ = macro.searched_session(wd, macro.MACRO, log=log)
        tb = pattern.bit_period(0)
        first = pattern.burst(FIRST[0], FIRST[1], seed=1)
        second = pattern.burst(SECOND[0], SECOND[1], seed=2)
        t_idle = T0 + len(first) * tb
        t2 = t_idle + IDLE_S
        leg = pattern.pwl(first, T0, tb, 0.05) + pattern.pwl(second, t2, tb, 0.05)[1:]
        lines = ["* vitaclock re-preset: lock, idle with en high, rst_n pulsed as the next burst begins"]
        lines += macro.header_lines()
        lines += macro.macro_lines(**macro.line_sources(leg))
        lines += macro.digital_input("en", "pwl(0 0 %g 0 %g {vdd})" % (T0, T0 + 0.1e-9))
        lines += macro.digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" % (
            t2, t2 + 0.1e-9, t2 + PULSE_S, t2 + PULSE_S + 0.1e-9))
        lines += macro.digital_input("test", "dc 0")
        lines += macro.trim_sources(code)
        lines += [".ic v(xdut.xlf.ctop)=0", ".save rclk dout %s" % HELD, ".end"]
        macro.run_macro(sim, os.path.join(wd, "represet.sp"), lines, t2 + (len(second) + 2) * tb)

        rises, rx = macro.retimed_bits(sim, 1.8, tb)
        early = rises < t_idle + TAIL_UI * tb
        first_errs, _, _ = errors.judge(first, rises[early], rx[early], T0, tb, *FIRST_WINDOW)
        rises, rx = macro.retimed_bits(sim, 1.8, tb, after=t2)
        errs, _, lock = errors.judge(second, rises, rx, t2, tb, *WINDOW)
        t = sim.vector("time")
        v = sim.vector(HELD)
        return dict(code=code, first_errors=first_errs, held_start=float(numpy.interp(t_idle, t, v)),
                    held_end=float(numpy.interp(t2, t, v)), errors=errs, lock=lock)

    return records.sample(name, os.path.join(ROOT, "build", "idle_represet", name), write_inputs, body,
                          EXPECTED)


def write_table(results, path, commit):
    rows = []
    for r in results:
        if "failed" in r:
            rows.append("| %s | | | | | failed: %s | | %.1f |" % (r["name"], r["failed"], r["minutes"]))
        else:
            rows.append("| %s | %d | %d | %.4f | %.4f | %d | %d | %.1f |" % (
                r["name"], r["code"], r["first_errors"], r["held_start"], r["held_end"], r["errors"],
                r["lock"], r["minutes"]))
    text = ["# Re-preset by rst_n after a long enabled idle",
            "",
            "Written by `make idle_represet` (benches/idle_represet.py) from the cells of %s; schematic, "
            "tt, 1.8 V, 27 C, at "
            "the macro's step setting (0.1 ns cap, device bypass on). Each sample searches its own trim "
            "code and, in one transient, locks from the field condition on a burst of %d preamble bits "
            "and %d 8b/10b bytes (errors over bits %d to %d), idles at 0 V differential with en high for "
            "%.1f us, and takes a second burst (%d preamble bits, %d bytes) with rst_n pulsed low for "
            "%d ns as it begins. Its errors are counted over bits %d to %d as the acquire bench counts "
            "them, and lock is the first bit from which every bit to %d is right. The mismatch sample "
            "uses the kit's mismatch section with `.option seed`." % (
                commit, FIRST[0], FIRST[1], FIRST_WINDOW[0], FIRST_WINDOW[1], IDLE_S * 1e6, SECOND[0],
                SECOND[1], PULSE_S * 1e9, WINDOW[0], WINDOW[1], WINDOW[1]),
            "",
            "| sample | code | first burst errors | C_lf at idle start (V) | C_lf at second burst (V) | "
            "errors after the pulse | lock (UI) | minutes (one core) |",
            "|---|---|---|---|---|---|---|---|"] + rows
    done = [r for r in results if "failed" not in r]
    met = len(done) == len(results) and all(r["errors"] == 0 for r in done)
    text += ["", "Result: %s (0 errors after the pulse asked)." % ("met" if met else "NOT MET")]
    records.write_record(path, text)
    return met


def main():
    commit = records.cells_commit()
    results = records.each_in_process(run_sample, SAMPLES, 2)
    if not write_table(results, RESULT, commit):
        sys.exit(1)


if __name__ == "__main__":
    main()
