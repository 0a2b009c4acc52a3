"""idle_represet: the re-preset by rst_n after a long enabled idle, at tt (recorded make target, not a
signoff bench).

The integration contract lets en stay high on an idle line for longer than 16 UI only if rst_n is
pulsed as the next burst begins, so that the macro acquires as from the field condition (vitaclock
architecture, section 2). Each sample searches its own trim code (macro step setting), locks from
the field condition on a first burst, and idles at 0 V differential with en high for IDLE_S, where
the loop walks. From the state at the end of the idle, the second burst is run twice: with rst_n
pulsed low for 20 ns as it begins, and without. Errors are counted as the acquire bench counts
them. The samples are the nominal run and the mismatch sample whose idle walk was the largest in
the idle-walk record (seed 10). The table is written to doc/records/idle_represet.md.
"""
import multiprocessing
import os
import sys
import time


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, errors, macro, ngshared, pattern, records, search  # noqa: E402

SAMPLES = [None, 10]
CELLS = ["bias", "rx", "sampler", "bbpd", "cp", "lf", "vco", "ctrl"]
T0 = 60e-9
FIRST = (100, 2)          # preamble bits, 8b/10b bytes
SECOND = (160, 10)        # as the acquire bench's burst
IDLE_S = 3e-6
MARGIN_S = 0.1e-6         # the hand-over this far ahead of the second burst
KEEP_S = 1e-9
PULSE_S = 20e-9
WINDOW = (160, 240)
HELD = "xdut.xlf.ctop"
HANDED = (HELD, "xdut.vctrl")
RESULT = os.path.join(ROOT, "doc", "records", "idle_represet.md")


def second_burst(sim, wd, name, state, code, bits, tb, rst_n):
    lines = ["* vitaclock re-preset: second burst, %s" % name]
    lines += macro.header_lines()
    lines += macro.macro_lines(**macro.line_sources(pattern.pwl(bits, MARGIN_S, tb, 0.05)))
    lines += macro.digital_input("en", "dc {vdd}")
    lines += macro.digital_input("rst_n", rst_n)
    lines += macro.digital_input("test", "dc 0")
    lines += macro.trim_sources(code)
    lines += macro.ic_lines(state, lines)
    lines += [".save rclk dout %s" % " ".join(HANDED), ".end"]
    macro.run_macro(sim, os.path.join(wd, "second_%s.sp" % name), lines, MARGIN_S + (len(bits) + 2) * tb)
    macro.handed_on(sim, state, HANDED)
    rises, rx = macro.retimed_bits(sim, 1.8, tb)
    errs, _, lock = errors.judge(bits, rises, rx, MARGIN_S, tb, *WINDOW)
    return errs, lock


def run_sample(seed):
    name = "seed%02d" % seed if seed else "nominal"
    wd = os.path.join(ROOT, "build", "idle_represet", name)
    os.makedirs(wd, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=os.path.join(wd, "header.spice"),
                      SIGNOFF_NETLIST=os.path.join(wd, "cells.spice"), SIGNOFF_DIR=wd)
    with open(os.environ["SIGNOFF_HEADER"], "w") as f:
        f.write(records.header("tt", seed or 1, mismatch=bool(seed)))
    with open(os.environ["SIGNOFF_NETLIST"], "w") as f:
        f.write(records.netlist(CELLS))
    started = time.time()
    log = open(os.path.join(wd, "run.log"), "w")
    try:
        sim, code, _ = macro.searched_session(wd, macro.MACRO, log=lambda s: log.write(s + "\n"))
        tb = pattern.bit_period(0)

        # lock on the first burst; every node is kept for the last ns only, for the hand-over
        first = pattern.burst(FIRST[0], FIRST[1], seed=1)
        t_idle = T0 + len(first) * tb
        lines = macro.field_deck("vitaclock re-preset: lock on a first burst", first, T0, tb, code, ["all"])
        macro.run_macro(sim, os.path.join(wd, "lock.sp"), lines, t_idle, t_keep=t_idle - KEEP_S)
        locked = macro.node_state(sim)

        # idle line with en high
        lines = ["* vitaclock re-preset: idle line with en high"]
        lines += macro.header_lines()
        lines += macro.macro_lines()
        lines += macro.digital_input("en", "dc {vdd}")
        lines += macro.digital_input("rst_n", "dc {vdd}")
        lines += macro.digital_input("test", "dc 0")
        lines += macro.trim_sources(code)
        lines += macro.ic_lines(locked, lines) + [".save all", ".end"]
        macro.run_macro(sim, os.path.join(wd, "idle.sp"), lines, IDLE_S - MARGIN_S,
                        t_keep=IDLE_S - MARGIN_S - KEEP_S)
        macro.handed_on(sim, locked, HANDED)
        state = macro.node_state(sim)

        # the second burst from the walked state, with and without the pulse
        second = pattern.burst(SECOND[0], SECOND[1], seed=2)
        pulse = "pwl(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" % (
            MARGIN_S, MARGIN_S + 0.1e-9, MARGIN_S + PULSE_S, MARGIN_S + PULSE_S + 0.1e-9)
        errs_pulse, lock_pulse = second_burst(sim, wd, "pulse", state, code, second, tb, pulse)
        errs_none, lock_none = second_burst(sim, wd, "none", state, code, second, tb, "dc {vdd}")
        result = dict(name=name, code=code, held_start=locked[HELD],
                      held_end=state[HELD], errors_pulse=errs_pulse, lock_pulse=lock_pulse,
                      errors_none=errs_none, lock_none=lock_none)
    except (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError,
            records.RecordError) as e:
        result = dict(name=name, failed=str(e))
    except Exception as e:
        # recorded as a failed sample so that the other sample's result is still written
        result = dict(name=name, failed="%s: %s" % (type(e).__name__, e))
    result["minutes"] = (time.time() - started) / 60
    log.write("%r\n" % result)
    log.close()
    return result


def write_table(results, path):
    rows = []
    for r in results:
        if "failed" in r:
            rows.append("| %s | | | | failed: %s | | | | %.1f |" % (r["name"], r["failed"], r["minutes"]))
        else:
            rows.append("| %s | %d | %.4f | %.4f | %d | %d | %d | %d | %.1f |" % (
                r["name"], r["code"], r["held_start"], r["held_end"],
                r["errors_pulse"], r["lock_pulse"], r["errors_none"], r["lock_none"], r["minutes"]))
    text = ["# Re-preset by rst_n after a long enabled idle",
            "",
            "Written by `make idle_represet` (benches/idle_represet.py); schematic, tt, 1.8 V, 27 C, at "
            "the macro's step setting (0.1 ns cap, device bypass on). Each sample searches its own trim "
            "code and locks from the field condition on a burst of %d preamble bits and %d 8b/10b bytes, "
            "then idles at 0 V differential with en high for %.1f us. From "
            "the state %.1f us before the idle ends, the second burst (%d preamble bits, %d bytes) is run "
            "with rst_n pulsed low for %d ns as it begins, and without the pulse; its errors are counted "
            "over bits %d to %d as the acquire bench counts them, and lock is the first bit from which "
            "every bit to %d is right. The mismatch sample uses the kit's mismatch section with "
            "`.option seed`." % (FIRST[0], FIRST[1], IDLE_S * 1e6,
                                 MARGIN_S * 1e6, SECOND[0], SECOND[1], PULSE_S * 1e9,
                                 WINDOW[0], WINDOW[1], WINDOW[1]),
            "",
            "| sample | code | C_lf at idle start (V) | C_lf at hand-over (V) | "
            "errors, pulsed | lock UI, pulsed | errors, no pulse | lock UI, no pulse | minutes (one core) |",
            "|---|---|---|---|---|---|---|---|---|"] + rows
    done = [r for r in results if "failed" not in r]
    met = len(done) == len(results) and all(r["errors_pulse"] == 0 for r in done)
    text += ["", "Result: %s (the row asks for 0 errors after the pulse)." % ("met" if met else "NOT MET")]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return met


def main():
    with multiprocessing.get_context("spawn").Pool(2, maxtasksperchild=1) as pool:
        results = pool.map(run_sample, SAMPLES, chunksize=1)
    if not write_table(results, RESULT):
        sys.exit(1)


if __name__ == "__main__":
    main()
