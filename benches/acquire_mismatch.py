"""acquire_mismatch: the acquisition at tt over 10 mismatch samples (recorded make target, not a
signoff bench).

Each sample runs the acquire bench's acquisition (benches/acquire.py) at tt, 1.8 V, 27 C, +3000 ppm
with the kit's mismatch section and its own `.option seed`, after its own trim search at the macro's
step setting. The VCO and the pump are Magic's extractions as `signoff extract` writes them (every
finger a device, each with its own mismatch draw), the other blocks their schematics. The samples
run as many at a time as the first argument says (8 by default); the table is written to
doc/records/acquire_mismatch.md.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import acquire  # noqa: E402
from tools import edges, errors, macro, ngshared, records, search  # noqa: E402

SEEDS = list(range(1, 11))
SCHEMATIC = ["bias", "rx", "sampler", "bbpd", "lf", "ctrl"]
RATE_PPM = 3000
RESULT = os.path.join(ROOT, "doc", "records", "acquire_mismatch.md")
EXPECTED = (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError)


def run_sample(job):
    seed, drawn = job

    def write_inputs(header, netlist):
        with open(header, "w") as f:
            f.write(records.header("tt", seed, mismatch=True))
        with open(netlist, "w") as f:
            f.write(records.netlist(SCHEMATIC) + "\n" + drawn)

    def body(wd, log):
        sim, code, _ = macro.searched_session(wd, macro.MACRO, log=log)
        return acquire.acquisition(sim, wd, code, 1.8, RATE_PPM)

    name = "seed%02d" % seed
    return records.sample(name, os.path.join(ROOT, "build", "acquire_mismatch", name), write_inputs, body,
                          EXPECTED)


def write_table(results, path, commit):
    rows = []
    for r in results:
        if "failed" in r:
            rows.append("| %s | failed: %s | | | | | %.1f |" % (r["name"], r["failed"], r["minutes"]))
        else:
            rows.append("| %s | %d | %d | %d | %+.3f | %.4f | %.1f |" % (
                r["name"], r["code"], r["errors"], r["lock_ui"], r["residual_pct"], r["power_mw"],
                r["minutes"]))
    done = [r for r in results if "failed" not in r]
    met = len(done) == len(results) and all(r["errors"] == 0 for r in done)
    text = ["# Acquisition at tt over mismatch samples",
            "",
            "Written by `make acquire_mismatch` (benches/acquire_mismatch.py) from the cells and layouts of "
            "%s; the VCO and the pump extracted by Magic (every finger a device), the other blocks "
            "schematic; tt, 1.8 V, 27 C, %+d ppm, the kit's mismatch section with `.option seed` %d to %d. "
            "Each sample searches its own trim code at the macro's step setting and runs the acquire "
            "bench's acquisition: errors over bits %d to %d, lock as the first bit from which every bit "
            "to %d is right, residual as the mean frequency error of rclk over bits 150 to 170." % (
                commit, RATE_PPM, SEEDS[0], SEEDS[-1], acquire.WINDOW[0], acquire.WINDOW[1],
                acquire.WINDOW[1]),
            "",
            "| sample | code | errors | lock (UI) | residual (%) | power (mW) | minutes (one core) |",
            "|---|---|---|---|---|---|---|"] + rows
    if done:
        locks = [r["lock_ui"] for r in done]
        text += ["", "%d of %d samples ran; lock at %d to %d UI." % (len(done), len(results), min(locks),
                                                                    max(locks))]
    text += ["", "Result: %s (0 errors in every sample asked)." % ("met" if met else "NOT MET")]
    records.write_record(path, text)
    return met


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 8
    commit = records.cells_commit()
    drawn = records.drawn_netlist(os.path.join(ROOT, "build", "acquire_mismatch", "drawn"))
    results = records.each_in_process(run_sample, [(s, drawn) for s in SEEDS], jobs)
    if not write_table(results, RESULT, commit):
        sys.exit(1)


if __name__ == "__main__":
    main()
