"""step_convergence: the macro's step cap against half of it, with device bypass off, at tt and
ff_cold (recorded make target, not a signoff bench).

Each run makes the acquire bench's own trim search and acquisition (benches/acquire.py) at its cap,
+3000 ppm, no mismatch, the drawn VCO and pump extracted as the macro benches take them. The run at
the macro's cap also measures the ring at its searched code with the cap halved. The cap stands
when the ring moves by less than 0.1 % and the errors and lock time are the same at both caps. The
four runs go two at a time; the table is written to doc/records/step_convergence.md.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import acquire  # noqa: E402
from tools import edges, errors, macro, ngshared, records, search  # noqa: E402

SCHEMATIC = ["bias", "rx", "sampler", "bbpd", "lf", "ctrl"]
CORNERS = ("tt", "ff_cold")
HALF = "%gp" % (float(macro.MACRO.rstrip("n")) * 500)
CAPS = (macro.MACRO, HALF)
RATE_PPM = 3000
RING_MOVE_MAX_PCT = 0.1
WORK = os.path.join(ROOT, "build", "step_convergence")
RESULT = os.path.join(ROOT, "doc", "records", "step_convergence.md")
EXPECTED = (ngshared.SimError, errors.RecordError, edges.WaveformError, search.SearchError)


def run_case(job):
    corner, cap, drawn = job
    process, passive, vdd, temp = records.ALL_CORNERS[corner]

    def write_inputs(header, netlist):
        with open(header, "w") as f:
            f.write(records.header(corner, 1, mismatch=False))
        with open(netlist, "w") as f:
            f.write(records.netlist(SCHEMATIC) + "\n" + drawn)

    def body(wd, log):
        sim, code, f_code = macro.searched_session(wd, cap, log=log)
        ring_move = None
        if cap == macro.MACRO:
            ring_move = (macro.window(sim, code, 1.8, HALF) / f_code - 1.0) * 100
        result = acquire.acquisition(sim, wd, code, vdd, RATE_PPM, step=cap)
        result.update(f_code_mhz=f_code / 1e6, ring_move_pct=ring_move)
        return result

    name = "%s_%s" % (corner, cap)
    result = records.sample(name, os.path.join(WORK, name), write_inputs, body, EXPECTED)
    result.update(corner=corner, cap=cap)
    return result


def write_table(results, path, commit):
    rows = []
    for r in results:
        if "failed" in r:
            rows.append("| %s | %s | failed: %s | | | | | | %.1f |" % (r["corner"], r["cap"], r["failed"],
                                                                     r["minutes"]))
            continue
        move = "" if r["ring_move_pct"] is None else "%+.3f" % r["ring_move_pct"]
        rows.append("| %s | %s | %d | %.3f | %s | %d | %d | %+.3f | %.1f |" % (
            r["corner"], r["cap"], r["code"], r["f_code_mhz"], move, r["errors"], r["lock_ui"],
            r["residual_pct"], r["minutes"]))
    by = {(r["corner"], r["cap"]): r for r in results if "failed" not in r}
    verdicts = []
    met = True
    for corner in CORNERS:
        a, b = by.get((corner, CAPS[0])), by.get((corner, CAPS[1]))
        if a is None or b is None:
            verdicts.append("%s: a run failed" % corner)
            met = False
            continue
        same = a["errors"] == b["errors"] and a["lock_ui"] == b["lock_ui"]
        ring_ok = abs(a["ring_move_pct"]) < RING_MOVE_MAX_PCT
        met = met and same and ring_ok
        verdicts.append("%s: ring %+.3f %% with the cap halved (%s), errors %d and %d, lock %d and %d UI (%s)" % (
            corner, a["ring_move_pct"], "under" if ring_ok else "NOT under", a["errors"], b["errors"],
            a["lock_ui"], b["lock_ui"], "the same" if same else "NOT the same"))
    text = ["# Step convergence of the macro",
            "",
            "Written by `make step_convergence` (benches/step_convergence.py) from the cells and layouts of "
            "%s; the VCO (fingers merged) and the pump extracted by Magic, the other blocks schematic; "
            "device bypass off; %+d ppm, no mismatch. Each run searches its own trim code at its cap and "
            "runs the acquire bench's acquisition there: errors over bits %d to %d, lock as the first "
            "bit from which every bit to %d is right, residual as the mean frequency error of rclk over "
            "bits 150 to 170. The ring's move is the frequency at the searched code with the cap halved, "
            "against the same window at the macro's cap (%s)." % (
                commit, RATE_PPM, acquire.WINDOW[0], acquire.WINDOW[1], acquire.WINDOW[1], macro.MACRO),
            "",
            "| corner | cap | code | f at the code (MHz) | ring, cap halved (%) | errors | lock (UI) | "
            "residual (%) | minutes (one core) |",
            "|---|---|---|---|---|---|---|---|---|"] + rows + [""] + ["- " + v for v in verdicts] + [
            "", "Result: the macro's cap of %s %s." % (macro.MACRO, "converges" if met else "does NOT converge")]
    records.write_record(path, text)
    return met


def main():
    commit = records.cells_commit()
    drawn = records.drawn_netlist(os.path.join(WORK, "drawn"), merged=True)
    jobs = [(corner, cap, drawn) for corner in CORNERS for cap in CAPS]
    results = records.each_in_process(run_case, jobs, 2)
    if not write_table(results, RESULT, commit):
        sys.exit(1)


if __name__ == "__main__":
    main()
