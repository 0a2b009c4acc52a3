#!/usr/bin/env python3
"""ring: the VCO alone at mid code and vctrl = vmid, over supply and temperature at tt, ss and ff.

The circuit is the trim search's (bias, lf preset, cp off, vco, 40 fF on clk and clkb), started with
the ring clamped. Each point is one ngspice batch run of its own; two run at a time. The table
(doc/ring-ratio.md) gives f, the measured I_osc, f*vdd/I_osc and its error against the process's
1.8 V, 27 C value, the clock duty and the error of vmid/R_vi against the same point. The reference
points run again at half the step cap to show the step is converged, and at the trim search's
step and its half.

  benches/ring.py                      all points, writes doc/ring-ratio.md
  benches/ring.py --point tt 1.8 27    one point, printed (scratch runs while designing)
  benches/ring.py --wire-loads EXTRACTED.spice
                                       the cell with the drawn VCO's wiring on the ring nodes, from
                                       the extraction that `make ring` writes for its own run
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, macro, ring  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
COMBINED = os.path.join(KIT, "libs.tech", "combined")
RESCAP = {"tt": ("nom", "nom", "res_typical__cap_typical"), "ss": ("high", "high", "res_high__cap_high"),
          "ff": ("low", "low", "res_low__cap_low")}
POINTS = [(1.8, 27), (1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)]
CODE = 32
CLAMP_S = 2e-9
SETTLE_S = 60e-9
WINDOW_S = 200e-9
STEP = 20e-12
# the trim search's step setting (tools/macro.py CONVERGED), whose halving the table shows as well
TRIM_STEP = float(macro.CONVERGED.rstrip("p")) * 1e-12
SAVED = {
    "clk": "v(clk)",
    "clkb": "v(clkb)",
    "iosc": "@m.xvco.xnref.m%s[id]",
    "vmid": "v(xlf.vmid)",
    "fbr": "v(vi_fb)",
    "irvi": "@r.xvco.xrvi.rbody[i]",
    "ivco": "i(vddvco)",
    "osc_n": "v(xvco.osc_n)",
}
TRIM_ENDS = [("ss", 1.62, -40), ("ff", 1.98, 85)]
WIRED_NETS = ["ring0", "ring1", "ring2", "ring3", "ring4", "osc_n", "osc_p", "clk", "clkb"]


def reference_model(cells=None):
    """The kit model of the ring's NMOS reference diode (xnref), whose drain current is I_osc."""
    path = os.path.join(cells or os.path.join(ROOT, "cells"), "vco.spice")
    for line in open(path):
        tok = line.split()
        if tok and tok[0] == "xnref" and len(tok) > 5:
            return tok[5]
    raise SystemExit("ring: no xnref line in %s" % path)


def wire_loads(extracted, nets=WIRED_NETS):
    """Each net's wiring in a Magic extraction, in farads: the sum of its Cw elements to every other net."""
    totals = {}
    with open(extracted) as f:
        for number, line in enumerate(f, 1):
            tok = line.split()
            if not tok or not tok[0].lower().startswith("cw"):
                continue
            try:
                if len(tok) != 4:
                    raise ValueError
                value = float(tok[3])
            except ValueError:
                raise SystemExit("ring: %s line %d is not a wiring capacitor: %s" % (extracted, number, line.strip()))
            if not value >= 0:
                raise SystemExit("ring: %s line %d has a capacitance of %s" % (extracted, number, tok[3]))
            for node in tok[1:3]:
                if node in nets:
                    totals[node] = totals.get(node, 0.0) + value
    missing = [n for n in nets if n not in totals]
    if missing:
        raise SystemExit("ring: %s holds no wiring on %s" % (extracted, ", ".join(missing)))
    return totals


def wired_cells(folder, loads, cells=None):
    """A copy of the bench's cells in `folder` whose vco carries `loads` as grounded capacitors."""
    source = cells or os.path.join(ROOT, "cells")
    os.makedirs(folder, exist_ok=True)
    for cell in ("bias", "lf", "cp"):
        with open(os.path.join(source, cell + ".spice")) as f, open(os.path.join(folder, cell + ".spice"), "w") as out:
            out.write(f.read())
    lines = open(os.path.join(source, "vco.spice")).read().splitlines()
    if ".ends vco" not in lines:
        raise SystemExit("ring: no '.ends vco' line in %s" % source)
    devices = [line.split("$")[0].split() for line in lines if line[:1].lower() in ("x", "c", "r", "m")]
    nodes = {node for tok in devices for node in tok[1:]}
    wired = {node for tok in devices if tok and tok[0].lower().startswith("cw") for node in tok[1:3]}
    added = []
    for net, value in sorted(loads.items()):
        if net not in nodes:
            raise SystemExit("ring: the vco cell has no net %s for its wire load" % net)
        if net in wired:
            raise SystemExit("ring: the vco cell already carries a wire load on %s" % net)
        added.append("cw_%s %s vss %.4gf  $ extracted wiring" % (net, net, value * 1e15))
    end = lines.index(".ends vco")
    with open(os.path.join(folder, "vco.spice"), "w") as out:
        out.write("\n".join(lines[:end] + added + lines[end:]) + "\n")
    return folder


def header(process, vdd, temp):
    res, cap, rescap = RESCAP[process]
    out = ["* vitaclock ring: the VCO alone at mid-range, %s, %g V, %g C" % (process, vdd, temp)]
    out += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = os.path.join(COMBINED, "continuous")
    for name in ("parameters_fet_%s" % process, "parameters_res_%s" % res, "parameters_cap_%s" % cap,
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        out.append(".include %s" % os.path.join(continuous, name + ".spice"))
    out.append(".include %s" % os.path.join(COMBINED, "corners", process + ".spice"))
    out.append(".include %s" % os.path.join(COMBINED, "corners", process, "specialized_cells.spice"))
    out.append(".include %s" % os.path.join(COMBINED, "rescap", rescap + ".spice"))
    out.append(".include %s" % os.path.join(COMBINED, "rescap", rescap + "__lin.spice"))
    out += [".option seed=1 klu", ".temp %g" % temp, ".param vdd=%g" % vdd]
    return out


def kit_buffer(path):
    """The kit's input buffer that the pins' bench drivers use (macro.digital_input), into the run folder."""
    with open(path, "w") as f:
        f.write(macro.kit_cells(("sky130_fd_sc_hd__buf_1",)))
    return path


def deck(path, data, buffer_cell, process, vdd, temp, step, code=CODE, cells=None):
    lines = header(process, vdd, temp)
    for cell in ("bias", "lf", "cp", "vco"):
        lines.append(".include %s" % os.path.join(cells or os.path.join(ROOT, "cells"), cell + ".spice"))
    lines.append(".include %s" % buffer_cell)
    lines += ["vdd vdd 0 {vdd}", "vddvco vddvco 0 {vdd}", "vbench vbench 0 {vdd}", "iib 0 ibias 10u"]
    lines += macro.digital_input("hi", "dc {vdd}") + macro.digital_input("lo", "dc 0")
    lines += macro.vco_alone_circuit(code, vco_supply="vddvco")
    saved = [v % reference_model(cells) if "%s" in v else v for v in SAVED.values()]
    lines += [
        ".options bypass=0",
        ".save %s" % " ".join(saved),
        ".control",
        "set num_threads=1",
        "tran %g %g 0 %g" % (step, SETTLE_S + WINDOW_S, step),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata %s %s" % (data, " ".join(saved)),
        "quit",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_data(path):
    with open(path) as f:
        names = f.readline().split()
        rows = np.loadtxt(f, ndmin=2)
    if rows.shape[1] != len(SAVED) + 1 or len(names) != len(SAVED) + 1:
        raise edges.WaveformError("%s: expected %d columns, found %d" % (path, len(SAVED) + 1, rows.shape[1]))
    out = {"time": rows[:, 0]}
    for i, key in enumerate(SAVED):
        out[key] = rows[:, i + 1]
    # ngspice can write one time point twice at a breakpoint
    keep = np.concatenate(([True], np.diff(out["time"]) > 0))
    return {k: v[keep] for k, v in out.items()}


def figures(data, vdd):
    t = data["time"]
    start, stop = SETTLE_S, SETTLE_S + WINDOW_S
    f = edges.frequency(t, data["clk"], 0.3 * vdd, 0.7 * vdd, start, stop)
    iosc = ring.mean(t, data["iosc"], start, stop)
    vmid = ring.mean(t, data["vmid"], start, stop)
    rvi = ring.mean(t, data["fbr"], start, stop) / ring.mean(t, data["irvi"], start, stop)
    ivi = ring.mean(t, data["irvi"], start, stop)
    return {
        "ivco": -ring.mean(t, data["ivco"], start, stop),
        "osc_n": ring.mean(t, data["osc_n"], start, stop),
        "ivi": ivi,
        "f": f,
        "iosc": iosc,
        "ratio": f * vdd / iosc,
        "duty_clk": ring.duty(t, data["clk"], vdd, start, stop),
        "duty_clkb": ring.duty(t, data["clkb"], vdd, start, stop),
        "vmid_rvi": vmid / (vdd * rvi),
    }


def run_point(work, process, vdd, temp, step, cells=None, code=CODE):
    name = "%s_%g_%g_%gps_code%d" % (process, vdd, temp, step * 1e12, code)
    if cells:
        name = os.path.basename(os.path.normpath(cells)) + "_" + name
    sp = os.path.join(work, name + ".sp")
    data = os.path.join(work, name + ".dat")
    if os.path.exists(data):
        os.remove(data)
    deck(sp, data, os.path.join(work, "bench_kit_cells.spice"), process, vdd, temp, step, code=code, cells=cells)
    log = os.path.join(work, name + ".log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", sp], stdout=out, stderr=subprocess.STDOUT, cwd=work).returncode
    text = open(log).read().lower()
    if rc != 0 or "error" in text or "timestep too small" in text or not os.path.exists(data):
        raise SystemExit("ring: the run %s failed (rc %d); see %s" % (name, rc, log))
    return figures(read_data(data), vdd)


def commit_of_cells():
    cells = [os.path.join("cells", c + ".spice") for c in ("bias", "lf", "cp", "vco")]
    head = subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%h", "--"] + cells,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--"] + cells,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def commit_of_layout():
    return subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%h", "--", "layout/vco.tcl"],
                          capture_output=True, text=True, check=True).stdout.strip()


def table(results, halved, ends, trim_steps, loads=None):
    if loads:
        source = ("Generated by `make ring` (benches/ring.py --wire-loads) from the cells of commit %s, with the"
                  " wiring of the drawn VCO (layout/vco.tcl of commit %s, Magic's extraction) on the ring nodes."
                  % (commit_of_cells(), commit_of_layout()))
        kind = "schematic with the extracted wire loads of the ring nodes"
    else:
        source = "Generated by `make ring` (benches/ring.py) from the cells of commit %s." % commit_of_cells()
        kind = "schematic"
    lines = [
        "# Ring ratio over supply and temperature",
        "",
        source,
        "",
        "Each row is the VCO alone (%s) at code %d with vctrl preset to vmid, as test mode runs it:"
        " bias, lf preset, cp off, vco, 40 fF on clk and clkb. The figures are taken over %g ns after"
        " %g ns of settling from the clamped start, at a %g ps step cap with bypass off. The ratio is"
        " f*vdd/I_osc with I_osc measured in the ring's NMOS reference diode, and each error is taken"
        " against the process's row at 1.8 V and 27 C. The vmid error is that of vmid/(vdd*R_vi),"
        " with R_vi measured in the VCO at the same point, since vmid is meant to follow vdd."
        " The VCO's own supply is measured, and the ring and clocks column is that supply less 1.2 I_vi"
        " (the V-to-I and the two pump units), so it holds I_osc and the OTA's 17.5 uA as well."
        % (kind, CODE, WINDOW_S * 1e9, SETTLE_S * 1e9, STEP * 1e12),
        "",
        "| process | vdd (V) | temp (C) | f (MHz) | I_osc (uA) | f*vdd/I_osc (MHz V/uA) | ratio error (%) "
        "| clk duty (%) | clkb duty (%) | vmid/R_vi error (%) | VCO supply (uA) | ring and clocks (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst_ratio = {}
    worst_vmid = {}
    for process in RESCAP:
        ratios = {p: results[(process,) + p]["ratio"] for p in POINTS}
        vmids = {p: results[(process,) + p]["vmid_rvi"] for p in POINTS}
        ratio_err = ring.errors_pct(ratios, POINTS[0])
        vmid_err = ring.errors_pct(vmids, POINTS[0])
        worst_ratio[process] = ring.worst({p: ratio_err[p] for p in POINTS[1:]})
        worst_vmid[process] = ring.worst({p: vmid_err[p] for p in POINTS[1:]})
        for p in POINTS:
            r = results[(process,) + p]
            lines.append("| %s | %.2f | %d | %.2f | %.3f | %.3f | %+.2f | %.1f | %.1f | %+.2f | %.1f | %.1f |" % (
                process, p[0], p[1], r["f"] / 1e6, r["iosc"] * 1e6, r["ratio"] / 1e12,
                ratio_err[p], r["duty_clk"] * 100, r["duty_clkb"] * 100, vmid_err[p], r["ivco"] * 1e6,
                (r["ivco"] - 1.2 * r["ivi"]) * 1e6))
    lines += ["", "## Worst errors", "",
              "| process | ratio error (%) | at | vmid/R_vi error (%) | at |", "|---|---|---|---|---|"]
    for process in RESCAP:
        (pr, er), (pv, ev) = worst_ratio[process], worst_vmid[process]
        lines.append("| %s | %+.2f | %.2f V, %d C | %+.2f | %.2f V, %d C |" % (process, er, pr[0], pr[1], ev, pv[0], pv[1]))
    lines += ["", "## Step convergence", "",
              "The 1.8 V, 27 C points run again at half the step cap.", "",
              "| process | f at %g ps (MHz) | f at %g ps (MHz) | change (%%) | ratio at %g ps | ratio at %g ps |"
              % (STEP * 1e12, STEP * 0.5e12, STEP * 1e12, STEP * 0.5e12),
              "|---|---|---|---|---|---|"]
    for process in RESCAP:
        a, b = results[(process,) + POINTS[0]], halved[process]
        lines.append("| %s | %.3f | %.3f | %+.3f | %.3f | %.3f |" % (
            process, a["f"] / 1e6, b["f"] / 1e6, (a["f"] / b["f"] - 1) * 100, a["ratio"] / 1e12, b["ratio"] / 1e12))
    lines += ["", "At the trim search's step (tools/macro.py CONVERGED, bypass off), halved once.", "",
              "| process | f at %g ps (MHz) | f at %g ps (MHz) | change (%%) |" % (TRIM_STEP * 1e12, TRIM_STEP * 0.5e12),
              "|---|---|---|---|"]
    for process in RESCAP:
        a, b = trim_steps[(process, TRIM_STEP)], trim_steps[(process, TRIM_STEP / 2)]
        lines.append("| %s | %.3f | %.3f | %+.3f |" % (process, a["f"] / 1e6, b["f"] / 1e6, (a["f"] / b["f"] - 1) * 100))
    lines += ["", "## Trim range", "",
              "The ring at the ends of the trim code (0 and 63) at the two corners that bound it, with the"
              " NMOS reference diode's voltage (osc_n) that the DAC's switches must leave room for.", "",
              "| process | vdd (V) | temp (C) | code | I_osc (uA) | I_osc / mid code | f (MHz) | osc_n (V) | clk duty (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for process, vdd, temp in TRIM_ENDS:
        mid = results[(process, vdd, temp)]
        for code in (0, 63):
            r = ends[(process, vdd, temp, code)]
            lines.append("| %s | %.2f | %d | %d | %.3f | %.2f | %.2f | %.3f | %.1f |" % (
                process, vdd, temp, code, r["iosc"] * 1e6, r["iosc"] / mid["iosc"], r["f"] / 1e6, r["osc_n"],
                r["duty_clk"] * 100))
    if loads:
        lines += ["", "## Wire loads", "",
                  "Each net's wiring is the sum of its Cw elements in the extraction, to every other net,"
                  " placed from the net to vss in a copy of the cell. The other nets carry none.", "",
                  "| net | wiring (fF) |", "|---|---|"]
        lines += ["| %s | %.2f |" % (net, loads[net] * 1e15) for net in WIRED_NETS if net in loads]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", nargs=3, metavar=("PROCESS", "VDD", "TEMP"))
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cells", help="a folder of candidate cells in place of cells/ (with --point)")
    parser.add_argument("--wire-loads", metavar="EXTRACTED",
                        help="Magic's extraction of the drawn VCO, whose wiring on the ring nodes is added to the cell")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "ring-ratio.md"))
    args = parser.parse_args()
    if args.jobs > 2:
        raise SystemExit("ring: at most two ngspice runs at a time")
    if args.cells and not args.point:
        raise SystemExit("ring: --cells is for single points; the table names the commit of cells/")
    work = os.path.join(ROOT, "build", "ring")
    os.makedirs(work, exist_ok=True)
    kit_buffer(os.path.join(work, "bench_kit_cells.spice"))
    # the kit's models need ngspice's HSPICE compatibility; one thread a run
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    loads = None
    cells = args.cells
    if args.wire_loads:
        loads = wire_loads(args.wire_loads)
        cells = wired_cells(os.path.join(work, "wired"), loads, cells)

    if args.point:
        process, vdd, temp = args.point[0], float(args.point[1]), float(args.point[2])
        r = run_point(work, process, vdd, temp, args.step, cells=cells, code=args.code)
        print("%s %g V %g C step %g ps: f %.3f MHz, I_osc %.3f uA, ratio %.4f MHz V/uA, duty %.1f / %.1f %%, "
              "vmid/(vdd*R_vi) %.4f uA/V, VCO supply %.1f uA, osc_n %.3f V" % (
                  process, vdd, temp, args.step * 1e12, r["f"] / 1e6, r["iosc"] * 1e6, r["ratio"] / 1e12,
                  r["duty_clk"] * 100, r["duty_clkb"] * 100, r["vmid_rvi"] * 1e6, r["ivco"] * 1e6, r["osc_n"]))
        return

    jobs = [(process, vdd, temp, STEP, CODE) for process in RESCAP for vdd, temp in POINTS]
    jobs += [(process, POINTS[0][0], POINTS[0][1], STEP / 2, CODE) for process in RESCAP]
    jobs += [(process, vdd, temp, STEP, code) for process, vdd, temp in TRIM_ENDS for code in (0, 63)]
    jobs += [(process, POINTS[0][0], POINTS[0][1], step, CODE) for process in RESCAP for step in (TRIM_STEP, TRIM_STEP / 2)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda j: run_point(work, *j[:4], cells=cells, code=j[4]), jobs))
    results = {}
    halved = {}
    ends = {}
    trim_steps = {}
    for job, r in zip(jobs, done):
        if job[3] in (TRIM_STEP, TRIM_STEP / 2):
            trim_steps[(job[0], job[3])] = r
        elif job[4] != CODE:
            ends[(job[0], job[1], job[2], job[4])] = r
        elif job[3] == STEP:
            results[job[:3]] = r
        else:
            halved[job[0]] = r
    text = table(results, halved, ends, trim_steps, loads)
    with open(args.out, "w") as f:
        f.write(text)
    print(text)


if __name__ == "__main__":
    main()
