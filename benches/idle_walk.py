"""idle_walk: the control voltage's walk on an enabled idle line at tt, nominal and over fixed-seed
mismatch samples (recorded make target, not a signoff bench).

Each sample searches its own trim code (macro step setting), locks the macro from the field
condition on a short burst, then holds en high while the line idles at 0 V differential. The walk
rate is the least-squares slope of the voltage on C_lf over the idle less its first 0.2 us. The
samples run two at a time (or as many as the first argument says), each in its own process, under build/idle_walk/. The table is written
to doc/idle-walk.md.
"""
import multiprocessing
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, errors, macro, ngshared, pattern, records, search, walk  # noqa: E402

SEEDS = list(range(1, 11))
SCHEMATIC = ["bias", "rx", "sampler", "bbpd", "lf", "ctrl"]
T0 = 60e-9
PREAMBLE = 100
DATA_BYTES = 2
IDLE_S = 1.5e-6
FIT_FROM_S = 0.2e-6
LOCK_WINDOW = (80, 130)
HELD = "xdut.xlf.ctop"
RESULT = os.path.join(ROOT, "doc", "idle-walk.md")

def run_sample(job):
    seed, drawn = job
    name = "s%02d" % seed if seed else "nominal"

    def write_inputs(header, netlist):
        with open(header, "w") as f:
            f.write(records.header("tt", seed or 1, mismatch=bool(seed)))
        with open(netlist, "w") as f:
            f.write(records.netlist(SCHEMATIC) + "\n" + drawn)

    def body(wd, log):
        sim, code, _ = macro.searched_session(wd, macro.MACRO, log=log)
        tb = pattern.bit_period(0)
        bits = pattern.burst(PREAMBLE, DATA_BYTES, seed=1)
        t_idle = T0 + len(bits) * tb
        lines = macro.field_deck("vitaclock idle-line walk: lock on a burst, then an idle line with en high",
                                 bits, T0, tb, code, ["rclk", "dout", HELD])
        macro.run_macro(sim, os.path.join(wd, "idle_walk.sp"), lines, t_idle + IDLE_S)
        rises, rx = macro.retimed_bits(sim, 1.8, tb)
        errs, _, _ = errors.judge(bits, rises, rx, T0, tb, *LOCK_WINDOW)
        t = sim.vector("time")
        v = sim.vector(HELD)
        rate = walk.rate(t, v, t_idle + FIT_FROM_S, t_idle + IDLE_S)
        held = float(numpy.interp(t_idle, t, v))
        return dict(code=code, errors=errs, held=held, rate=rate * 1e-3)

    return records.sample(name, os.path.join(ROOT, "build", "idle_walk", name), write_inputs, body,
                          (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError))


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    # a list of samples after the job count (0 for nominal) runs those alone, for a check of the
    # script; its table goes to build/idle_walk/ and the record in doc/ is left as it is
    chosen = [int(a) for a in sys.argv[2:]]
    samples = [s or None for s in chosen] if chosen else [None] + SEEDS
    commit = records.cells_commit()
    nominal = records.drawn_netlist(os.path.join(ROOT, "build", "idle_walk", "drawn_merged"), merged=True)
    every_finger = records.drawn_netlist(os.path.join(ROOT, "build", "idle_walk", "drawn"))
    with multiprocessing.get_context("spawn").Pool(jobs, maxtasksperchild=1) as pool:
        results = pool.map(run_sample, [(s, every_finger if s else nominal) for s in samples], chunksize=1)
    part = os.path.join(ROOT, "build", "idle_walk", "table_%s.md" % "_".join(str(c) for c in chosen))
    write_table(results, part if chosen else RESULT, commit)
    if any("failed" in r for r in results):
        sys.exit(1)


def write_table(results, path, commit):
    rows = []
    for r in results:
        if "failed" in r:
            rows.append("| %s | | | | failed: %s | %.1f |" % (r["name"], r["failed"], r["minutes"]))
        else:
            rows.append("| %s | %d | %d | %.4f | %+.2f | %.1f |" % (
                r["name"], r["code"], r["errors"], r["held"], r["rate"], r["minutes"]))
    rates = [r["rate"] for r in results if r["name"] != "nominal" and "failed" not in r]
    text = ["# Control voltage walk on an enabled idle line",
            "",
            "Written by `make idle_walk` (benches/idle_walk.py) from the cells and layouts of %s; the VCO "
            "and the pump extracted by Magic (fingers merged in the nominal run, every finger a device "
            "under mismatch), the other blocks schematic; tt, 1.8 V, 27 C, at the macro's step cap "
            "(%s, device bypass off). Each sample searches its own trim "
            "code, locks from the field condition on a burst of %d preamble bits and %d 8b/10b bytes "
            "(errors counted over bits %d to %d), then idles at 0 V differential with en high for "
            "%.1f us. The rate is the least-squares slope of the voltage on C_lf from %.1f us into the "
            "idle to its end. Mismatch samples use the kit's mismatch switch (MC_MM_SWITCH) with "
            "`.option seed` 1 to %d." % (commit, macro.MACRO, PREAMBLE, DATA_BYTES, LOCK_WINDOW[0],
                                          LOCK_WINDOW[1], IDLE_S * 1e6, FIT_FROM_S * 1e6, SEEDS[-1]),
            "",
            "| sample | code | lock errors | C_lf at idle start (V) | walk (mV/us) | minutes (one core) |",
            "|---|---|---|---|---|---|"] + rows
    if rates:
        text += ["", "Mismatch samples: %d run, walk %+.2f to %+.2f mV/us, mean %+.2f mV/us, largest "
                 "magnitude %+.2f mV/us." % (len(rates), min(rates), max(rates), sum(rates) / len(rates),
                                             search.largest_magnitude(dict(enumerate(rates)))[1])]
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
