"""converged_step: the acquisition at tt at the macro's step setting and at the converged one
(recorded make target, not a signoff bench).

The macro's transients run at a 0.1 ns cap with device bypass on, which reads the ring slow; the
trim rows run at the converged setting (50 ps, bypass off), where halving the cap moves the ring by
about 0.01 %. Both runs make the acquire bench's acquisition at tt, 1.8 V, 27 C, +3000 ppm, each
with its own trim search at its own setting, so the difference of their figures bounds the error
that the macro's step puts into the acquire and wake rows (vitaclock design review, D4). The two
run side by side, each in its own process; the table is written to doc/records/converged_step.md.
"""
import multiprocessing
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import acquire  # noqa: E402
from tools import edges, errors, macro, ngshared, records, search  # noqa: E402

CELLS = ["bias", "rx", "sampler", "bbpd", "cp", "lf", "vco", "ctrl"]
RATE_PPM = 3000
SETTINGS = {"macro": macro.MACRO, "converged": macro.CONVERGED}
RESULT = os.path.join(ROOT, "doc", "records", "converged_step.md")


def run_setting(name):
    step = SETTINGS[name]

    def write_inputs(header, netlist):
        with open(header, "w") as f:
            f.write(records.header("tt", 1, mismatch=False))
        with open(netlist, "w") as f:
            f.write(records.netlist(CELLS))

    def body(wd, log):
        sim, code, f_code = macro.searched_session(wd, step, log=log)
        result = acquire.acquisition(sim, wd, code, 1.8, RATE_PPM, step=step)
        result["f_code_mhz"] = f_code / 1e6
        return result

    result = records.sample(name, os.path.join(ROOT, "build", "converged_step", name), write_inputs, body,
                            (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError))
    result["step"] = step
    return result


def write_table(results, path, commit):
    rows = []
    for r in results:
        label = "%s (cap %s, bypass %s)" % (r["name"], r["step"][0], "on" if r["step"][1] else "off")
        if "failed" in r:
            rows.append("| %s | failed: %s | | | | | | %.1f |" % (label, r["failed"], r["minutes"]))
        else:
            rows.append("| %s | %d | %.3f | %d | %d | %+.3f | %.4f | %.1f |" % (
                label, r["code"], r["f_code_mhz"], r["errors"], r["lock_ui"], r["residual_pct"],
                r["power_mw"], r["minutes"]))
    text = ["# Acquisition at the converged step",
            "",
            "Written by `make converged_step` (benches/converged_step.py) from the cells of %s; "
            "schematic, tt, 1.8 V, 27 C, %+d ppm, no mismatch. Each setting searches its own trim code on the VCO alone and then "
            "runs the acquire bench's acquisition (benches/acquire.py) at that setting: errors over bits "
            "%d to %d, lock as the first bit from which every bit to %d is right, residual as the mean "
            "frequency error of rclk over bits 150 to 170." % (commit, RATE_PPM, acquire.WINDOW[0],
                                                             acquire.WINDOW[1], acquire.WINDOW[1]),
            "",
            "| setting | code | f at the code (MHz) | errors | lock (UI) | residual (%) | power (mW) | "
            "minutes (one core) |",
            "|---|---|---|---|---|---|---|---|"] + rows
    done = {r["name"]: r for r in results if "failed" not in r}
    if len(done) == len(SETTINGS):
        a, b = done["macro"], done["converged"]
        text += ["", "Macro setting less converged setting: code %+d, frequency at the code %+.3f %%, "
                 "lock %+d UI, residual %+.3f points, power %+.4f mW." % (
                     a["code"] - b["code"], (a["f_code_mhz"] / b["f_code_mhz"] - 1) * 100,
                     a["lock_ui"] - b["lock_ui"], a["residual_pct"] - b["residual_pct"],
                     a["power_mw"] - b["power_mw"])]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return len(done) == len(SETTINGS)


def main():
    commit = records.cells_commit()
    with multiprocessing.get_context("spawn").Pool(2, maxtasksperchild=1) as pool:
        results = pool.map(run_setting, list(SETTINGS), chunksize=1)
    if not write_table(results, RESULT, commit):
        sys.exit(1)


if __name__ == "__main__":
    main()
