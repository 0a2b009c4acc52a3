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
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, errors, macro, ngshared, pattern, records, search, walk  # noqa: E402

SEEDS = list(range(1, 11))
CELLS = ["bias", "rx", "sampler", "bbpd", "cp", "lf", "vco", "ctrl"]
T0 = 60e-9
PREAMBLE = 100
DATA_BYTES = 2
IDLE_S = 1.5e-6
FIT_FROM_S = 0.2e-6
LOCK_WINDOW = (80, 130)
HELD = "xdut.xlf.ctop"
RESULT = os.path.join(ROOT, "doc", "idle-walk.md")

COMBINED = "/sky130A/libs.tech/combined/"
TT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
            "continuous/models_fet.spice", "continuous/models_bjt.spice",
            "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def write_header(path, seed):
    """tt at 1.8 V and 27 C; the kit's mismatch on with this seed, or off for seed None."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* tt, 1.8 V, 27 C, %s" % ("mismatch seed %d" % seed if seed else "no mismatch"),
             ".param MC_MM_SWITCH=%d" % (1 if seed else 0), ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [".include %s%s%s" % (pdk, COMBINED, f) for f in TT_FILES]
    lines += [".option seed=%d klu" % (seed or 1), ".temp 27", ".param vdd=1.8"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def write_netlist(path):
    """The leaf cells as the project lists them, with the kit cells that they instantiate."""
    text = "".join(open(os.path.join(ROOT, "cells", "%s.spice" % c)).read() + "\n" for c in CELLS)
    names = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", text)))
    with open(path, "w") as f:
        f.write("* the cells of the idle-line walk\n" + macro.kit_cells(names) + "\n" + text)


def run_sample(seed):
    name = "s%02d" % seed if seed else "nominal"

    def write_inputs(header, netlist):
        write_header(header, seed)
        write_netlist(netlist)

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
    with multiprocessing.get_context("spawn").Pool(jobs, maxtasksperchild=1) as pool:
        results = pool.map(run_sample, samples, chunksize=1)
    part = os.path.join(ROOT, "build", "idle_walk", "table_%s.md" % "_".join(str(c) for c in chosen))
    write_table(results, part if chosen else RESULT)
    if any("failed" in r for r in results):
        sys.exit(1)


def write_table(results, path):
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
            "Written by `make idle_walk` (benches/idle_walk.py); schematic, tt, 1.8 V, 27 C, at the "
            "macro's step setting (0.1 ns cap, device bypass on). Each sample searches its own trim "
            "code, locks from the field condition on a burst of %d preamble bits and %d 8b/10b bytes "
            "(errors counted over bits %d to %d), then idles at 0 V differential with en high for "
            "%.1f us. The rate is the least-squares slope of the voltage on C_lf from %.1f us into the "
            "idle to its end. Mismatch samples use the kit's mismatch switch (MC_MM_SWITCH) with "
            "`.option seed` 1 to %d." % (PREAMBLE, DATA_BYTES, LOCK_WINDOW[0], LOCK_WINDOW[1],
                                          IDLE_S * 1e6, FIT_FROM_S * 1e6, SEEDS[-1]),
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
