"""Mismatch records of the VCO's trim DAC and the pump's units, with fixed seeds.

    python3 -m tools.records dac_mismatch     every code's I_osc at tt, 30 samples
    python3 -m tools.records cp_match         I_up against I_dn at tt, ss_cold and ff_hot, 30 samples each
    python3 -m tools.records cp_start         I_dn against I_up after rx_on, and I_vi after vco_on, at the five corners

Each run simulates its samples (one ngspice process a sample, two at a time), writes its record
under doc/records/ and exits non-zero when a simulation fails or the record misses its budget.
"""
import concurrent.futures
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
LIB = os.path.join(KIT, "libs.tech", "combined", "sky130.lib.spice")
CELL_LIBRARY = os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
WORK = os.path.join(ROOT, "build", "records")

SEEDS = range(1, 31)
WORKERS = 2
MID_CODE = 31
VCTRL = [0.55 + 0.05 * i for i in range(12)]

# name: process, passive corner, vdd, temp (the locked corners of the same names)
CORNERS = {
    "tt": ("tt", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", 1.62, -40),
    "ff_hot": ("ff", "low", 1.98, 85),
}
ALL_CORNERS = dict(CORNERS, ss_hot=("ss", "high", 1.62, 85), ff_cold=("ff", "low", 1.98, -40))
MATCH_CORNERS = ("tt", "ss_cold", "ff_hot")
START_BUDGET_S = 50e-9
START_TOLERANCE = 0.05
VI_TOLERANCE = 0.01
T_EDGE = 20e-9
T_START_STOP = 420e-9

STEP_BUDGET_LSB = 0.25
MATCH_BUDGET = 0.10

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


class RecordError(Exception):
    pass


def header(corner, seed, mismatch=True):
    """The kit's section of the corner's process (its mismatch section where asked), its passive
    corner swapped in, the seed, temperature and supply."""
    process, passive, vdd, temp = ALL_CORNERS[corner]
    text = open(LIB).read()
    section = process + ("_mm" if mismatch else "")
    m = re.search(r"^\.lib %s[ \t]*$(.*?)^\.endl" % section, text, re.S | re.M)
    if not m:
        raise RecordError("section %s not found in %s" % (section, LIB))
    lines = []
    for line in m.group(1).splitlines():
        if line.startswith(".include "):
            path = line.split(None, 1)[1].strip().strip("\"'")
            line = ".include %s" % os.path.join(os.path.dirname(LIB), path)
        if line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    if passive != "typical":
        body = body.replace("res_nom", "res_" + passive).replace("cap_nom", "cap_" + passive)
        body = body.replace("res_typical__cap_typical", "res_%s__cap_%s" % (passive, passive))
    if mismatch != ("MC_MM_SWITCH=1" in body):
        raise RecordError("the kit's section %s does not set mismatch as asked" % section)
    return body + "\n.option seed=%d klu bypass=0\n.temp %g\n.param vdd=%g\n" % (seed, temp, vdd)


def netlist(cells, kit_cells=()):
    """The project's cells and the kit standard cells that they or the deck use."""
    text = "\n".join(open(os.path.join(ROOT, "cells", c + ".spice")).read() for c in cells)
    library = open(CELL_LIBRARY).read()
    out = [text]
    for name in sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)) | set(kit_cells)):
        i = library.find(".subckt %s " % name)
        if i < 0:
            raise RecordError("kit cell %s not found" % name)
        out.append(library[i:library.find(".ends", i)] + ".ends")
    return "\n".join(out) + "\n"


def cells_commit():
    """The commit whose cells a record simulates, as its text names it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode:
        raise RecordError("no commit to name: %s" % head.stderr.strip())
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells"], cwd=ROOT).returncode
    return "commit %s%s" % (head.stdout.strip(), " with uncommitted changes to cells/" if dirty else "")


def sample(name, wd, write_inputs, body, expected=()):
    """One sample of a whole-macro record in its own folder: write_inputs(header, netlist) writes the
    corner header and the cells that $SIGNOFF_HEADER and $SIGNOFF_NETLIST name, then body(wd, log)
    simulates and returns the sample's figures. A failure of either is kept as the sample's result
    (`failed`), so that the other samples' results are still written; `minutes` is added."""
    os.makedirs(wd, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=os.path.join(wd, "header.spice"),
                      SIGNOFF_NETLIST=os.path.join(wd, "cells.spice"), SIGNOFF_DIR=wd)
    started = time.time()
    with open(os.path.join(wd, "run.log"), "w") as log:
        try:
            write_inputs(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            result = body(wd, lambda text: log.write(text + "\n"))
        except (RecordError,) + tuple(expected) as e:
            result = dict(failed=str(e))
        except Exception as e:
            result = dict(failed="%s: %s" % (type(e).__name__, e))
        result.update(name=name, minutes=(time.time() - started) / 60)
        log.write("%r\n" % result)
    return result


DRAWN = {"vco": "signoff/vco.toml", "cp": "signoff/cp.toml"}


def drawn_netlist(folder, merged=False):
    """Magic's netlists of the drawn blocks, extracted by `signoff extract` into the run's own folder
    (its logs and CELL.spice there, so no run reads another's extraction): every finger a device,
    each with its own mismatch draw, or, with merged, the VCO's fingers merged as the macro benches
    take it (for nominal runs only). Fails when a netlist is not written."""
    texts = []
    os.makedirs(folder, exist_ok=True)
    for cell, config in DRAWN.items():
        path = os.path.join(folder, "%s.spice" % cell)
        if os.path.exists(path):
            os.remove(path)
        done = subprocess.run(["signoff", "extract", config, cell, "--out", os.path.join(folder, "extract_" + cell),
                               "--to", folder], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise RecordError("signoff extract %s failed: %s" % (cell, (done.stdout + done.stderr).strip()[-400:]))
        if merged and cell == "vco":
            merged_path = os.path.join(folder, "vco.merged.spice")
            done = subprocess.run([sys.executable, "-m", "tools.merge_fingers", path, merged_path], cwd=ROOT,
                                  capture_output=True, text=True)
            if done.returncode:
                raise RecordError("merge_fingers failed: %s" % done.stderr.strip()[-400:])
            path = merged_path
        text = open(path).read()
        if not re.search(r"^\.subckt %s\b" % cell, text, re.M):
            raise RecordError("the extraction of %s holds no subcircuit %s" % (cell, cell))
        texts.append(text)
    return "\n".join(texts)


def write_record(path, lines):
    """Write a record's lines to path (its folder made if needed) and print them."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def each_in_process(function, jobs, workers):
    """function(job) for each job, each in a fresh process, `workers` at a time; results in order."""
    with multiprocessing.get_context("spawn").Pool(workers, maxtasksperchild=1) as pool:
        return pool.map(function, jobs, chunksize=1)


def code_sources(prefix="vt"):
    return ["%s%d trim%d 0 0" % (prefix, b, b) for b in range(6)]


def dac_deck(seed):
    vdd = CORNERS["tt"][2]
    segs = " ".join("seg%d" % k for k in range(1, 16))
    total = " + ".join(["@m.xvco.xpdacbase.msky130_fd_pr__pfet_01v8[id]",
                        "@m.xvco.xpbin0.msky130_fd_pr__pfet_01v8[id]",
                        "@m.xvco.xpbin1.msky130_fd_pr__pfet_01v8[id]"]
                       + ["@m.xvco.xpseg%d.msky130_fd_pr__pfet_01v8[id]" % k for k in range(1, 16)])
    lines = ["* trim dac: I_osc at every code, one mismatch sample", header("tt", seed), ".include netlist.spice",
             "vdd vdd 0 {vdd}", "vctrl vctrl 0 {0.444*vdd}", "iiota iota 0 10u",
             "vhi hi 0 {vdd}", "vlo lo 0 0"] + code_sources() + [
             "xctrl vdd 0 lo hi hi lo c_von c_vonb c_rxon c_rxonb c_hold c_holdb c_pre c_preb c_clamp c_clampb",
             "+ trim0 trim1 trim2 trim3 trim4 trim5 bin0 bin1 %s ctrl" % segs,
             "xvco vdd 0 vctrl bin0 bin1 %s hi lo hi lo iota icp_ref icp_up clk clkb vi_fb vi_fb vco" % segs,
             "xdref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xdup icp_up icp_up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             ".control", "set num_threads=1"]
    for code in range(64):
        for b in range(6):
            lines.append("alter vt%d dc = %g" % (b, vdd if (code >> b) & 1 else 0))
        lines += ["op", "let iosc = %s" % total, "echo \"iosc %d $&iosc\"" % code]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cp_deck(corner, seed):
    mid_code = " ".join(["vhi"] * 9 + ["vlo"] * 8)
    lines = ["* pump units: I_up and I_dn over the vctrl range, one mismatch sample", header(corner, seed),
             ".include netlist.spice",
             "vdd vdd 0 {vdd}", "vctrl vctrl 0 0.8", "iiota iota 0 10u", "vhi vhi 0 {vdd}", "vlo vlo 0 0",
             "xvco vdd 0 vctrl %s vhi vlo vhi vlo iota icp_ref icp_up clk clkb vi_fb vi_fb vco" % mid_code,
             "xcp vdd 0 vhi vlo vhi vlo vhi vlo vhi vlo icp_ref icp_up vctrl cp_fol cp_fol cp",
             ".control", "set num_threads=1"]
    for v in VCTRL:
        lines += ["alter vctrl dc = %.3f" % v, "op",
                  "let iup = @m.xvco.xpupb.msky130_fd_pr__pfet_01v8[id]",
                  "let idn = @m.xcp.xmn_dn1.msky130_fd_pr__nfet_01v8[id] + @m.xcp.xmn_dn2.msky130_fd_pr__nfet_01v8[id]",
                  "echo \"match %.3f $&iup $&idn\"" % v]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(corner, together):
    """rx_on rises at T_EDGE through kit inverters; the VCO runs from the start, or (together) its
    vco_on rises with rx_on, as at an enable from power-down. Both sources feed vctrl, which a bench
    source holds at vmid. The blocks are extracted, so the currents are taken at their ports: I_up in
    a 0 V source on icp_up, I_dn as I_up less the current into the vctrl source, and I_vi as the
    voltage on R_vi's top (vi_fb) over R_vi."""
    edge = "pwl(0 0 %g 0 %g {vdd})" % (T_EDGE, T_EDGE + 0.1e-9)
    lines = ["* pump start: I_up and I_dn after rx_on", header(corner, 1, mismatch=False),
             ".include netlist.spice",
             "vdd vdd 0 {vdd}", "vctrl vctrl 0 {0.444*vdd}", "iiota iota 0 10u", "vhi hi 0 {vdd}", "vlo lo 0 0",
             "vrx rx_in 0 " + edge,
             "xrxb rx_in 0 0 vdd vdd rx_onb sky130_fd_sc_hd__inv_1",
             "xrx rx_onb 0 0 vdd vdd rx_on sky130_fd_sc_hd__inv_1",
             "vvco vco_in 0 " + (edge if together else "{vdd}"),
             "xvcob vco_in 0 0 vdd vdd vco_onb sky130_fd_sc_hd__inv_1",
             "xvco_on vco_onb 0 0 vdd vdd vco_on sky130_fd_sc_hd__inv_1",
             "xvco vdd 0 vctrl %s vco_on vco_onb hi lo iota icp_ref icp_up_vco clk clkb vi_fb vi_fb vco"
             % " ".join(["hi"] * 9 + ["lo"] * 8),
             "vm_up icp_up_vco icp_up 0",
             "xcp vdd 0 hi lo hi lo rx_on rx_onb vco_on vco_onb icp_ref icp_up vctrl cp_fol cp_fol cp",
             ".save i(vm_up) i(vctrl) v(rx_on) v(vi_fb) v(vco_on)",
             ".control", "set num_threads=1",
             "tran 0.1n %g 0 0.1n" % T_START_STOP,
             "let iup = i(vm_up)",
             "let idn = i(vm_up) - i(vctrl)",
             "wrdata start.txt iup idn v(rx_on)",
             "wrdata vi.txt v(vi_fb) v(vco_on)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(t, iup, idn, t0, tolerance):
    """Time after t0 from which |I_dn - I_up| stays within tolerance * |I_up|; None if it is not
    within it at the end of the record."""
    if len(t) < 2 or not (len(t) == len(iup) == len(idn)) or t0 >= t[-1]:
        raise RecordError("no record after the edge")
    last_bad = None
    for k in range(len(t)):
        if t[k] < t0:
            continue
        if abs(idn[k] - iup[k]) > tolerance * abs(iup[k]) or iup[k] == 0:
            last_bad = k
    if last_bad == len(t) - 1:
        return None
    if last_bad is None:
        return 0.0
    return t[last_bad + 1] - t0


def final_settle_time(t, x, t0, tolerance, hold=0.1):
    """Time after t0 from which x stays within tolerance of its final value, the mean of the last
    `hold` fraction of the record; None if the samples in that last part are not within it."""
    if len(t) < 10 or len(t) != len(x) or t0 >= t[-1]:
        raise RecordError("no record after the edge")
    tail = [v for tk, v in zip(t, x) if tk >= t[-1] - hold * (t[-1] - t[0])]
    final = sum(tail) / len(tail)
    if final == 0 or any(abs(v - final) > tolerance * abs(final) for v in tail):
        return None
    last_bad = None
    for k in range(len(t)):
        if t[k] >= t0 and abs(x[k] - final) > tolerance * abs(final):
            last_bad = k
    if last_bad is None:
        return 0.0
    return t[last_bad + 1] - t0


def rising_time(t, v, level):
    for k in range(1, len(t)):
        if v[k - 1] < level <= v[k]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    raise RecordError("the signal does not rise through %g" % level)


def read_columns(path, count):
    """wrdata's columns (time and value pairs) as lists; fails on a short or garbled file."""
    rows = []
    if not os.path.exists(path):
        raise RecordError("%s: missing" % path)
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if len(tok) != 2 * count:
            raise RecordError("%s: %d columns, not %d" % (path, len(tok), 2 * count))
        try:
            rows.append([float(x) for x in tok])
        except ValueError:
            raise RecordError("%s: garbled line %r" % (path, line))
    if len(rows) < 2:
        raise RecordError("%s: no record" % path)
    return [[r[0] for r in rows]] + [[r[2 * k + 1] for r in rows] for k in range(count)]


def cp_start():
    shared = os.path.join(WORK, "cp_start", "netlist.spice")
    os.makedirs(os.path.dirname(shared), exist_ok=True)
    drawn = drawn_netlist(os.path.join(os.path.dirname(shared), "drawn"), merged=True)
    with open(shared, "w") as f:
        f.write(netlist([], kit_cells=["sky130_fd_sc_hd__inv_1"]) + drawn)
    jobs = []
    cases = [(corner, together) for corner in ALL_CORNERS for together in (False, True)]
    for corner, together in cases:
        folder = os.path.join(WORK, "cp_start", "%s_%s" % (corner, "enable" if together else "rx_on"))
        os.makedirs(folder, exist_ok=True)
        link(shared, folder)
        jobs.append((folder, start_deck(corner, together)))
    simulate(jobs)
    out = ["# Pump and V-to-I start", "",
           "`make cp_start` (tools/records.py, start_deck) on the cells and layouts of %s: the VCO (fingers" % cells_commit(),
           "merged) and the pump extracted by Magic, device bypass off. The VCO runs at the mid code and the",
           "pump has up and dn high, so both sources feed vctrl, which a bench source holds at 0.444 vdd. iota",
           "is sunk by a 10 uA bench source. rx_on rises through two kit inverters; either the VCO runs from",
           "the start (rx_on alone) or vco_on rises with rx_on (enable from power-down). I_up is the current",
           "out of the VCO's icp_up port, I_dn is I_up less the current into the vctrl source, over a",
           "transient at a 0.1 ns step cap. The settling time is measured from rx_on crossing half the supply",
           "to the last time that |I_dn - I_up| exceeds %d %% of I_up; the budget is %d ns."
           % (round(START_TOLERANCE * 100), round(START_BUDGET_S * 1e9)), "",
           "| corner | start | I_up at the end uA | I_dn at the end uA | settling ns | I_dn/I_up at 50 ns |",
           "|---|---|---|---|---|---|"]
    ok = True
    vi_rows = []
    for (corner, together), (folder, _) in zip(cases, jobs):
        t, iup, idn, rx = read_columns(os.path.join(folder, "start.txt"), 3)
        iup = [abs(x) for x in iup]
        idn = [abs(x) for x in idn]
        t0 = rising_time(t, rx, 0.5 * ALL_CORNERS[corner][2])
        settle = settle_time(t, iup, idn, t0, START_TOLERANCE)
        k = min(range(len(t)), key=lambda i: abs(t[i] - t0 - START_BUDGET_S))
        ratio = idn[k] / iup[k] if iup[k] > 0.01 * iup[-1] else None
        ok = ok and settle is not None and settle <= START_BUDGET_S
        if together:
            tv, vvi, von = read_columns(os.path.join(folder, "vi.txt"), 2)
            tv0 = rising_time(tv, von, 0.5 * ALL_CORNERS[corner][2])
            vi_rows.append((corner, vvi[-1] / (0.444 * ALL_CORNERS[corner][2]), max(vvi) / vvi[-1],
                            final_settle_time(tv, vvi, tv0, VI_TOLERANCE)))
        out.append("| %s | %s | %.3f | %.3f | %s | %s |"
                   % (corner, "enable" if together else "rx_on", iup[-1] * 1e6, idn[-1] * 1e6,
                      "not settled" if settle is None else "%.1f" % (settle * 1e9),
                      "I_up under 1 %" if ratio is None else "%.3f" % ratio))
    vi_ok = len(vi_rows) == len(ALL_CORNERS) and all(r[3] is not None and r[3] <= START_BUDGET_S for r in vi_rows)
    out += ["", "## V-to-I start", "",
            "The same enable decks give I_vi as the voltage on R_vi's top (the V-to-I loop's port, which",
            "R_vi, a linear resistor, turns into I_vi). Its settling time is measured from vco_on crossing",
            "half the supply to the last time that it is off its final value (the mean of the last 10 %",
            "of the record) by more than %d %%; the budget is %d ns. The end value against vctrl shows that"
            % (round(VI_TOLERANCE * 100), round(START_BUDGET_S * 1e9)),
            "the loop settles where I_vi = vctrl/R_vi.", "",
            "| corner | R_vi top over vctrl at the end | peak over end value | settling ns |", "|---|---|---|---|"]
    for corner, ratio, peak, tv in vi_rows:
        out.append("| %s | %.4f | %.3f | %s |" % (corner, ratio, peak,
                                                 "not settled" if tv is None else "%.1f" % (tv * 1e9)))
    out += ["", "Result: pump start %s, V-to-I start %s." % ("met" if ok else "NOT MET", "met" if vi_ok else "NOT MET")]
    return "cp_start.md", "\n".join(out) + "\n", ok and vi_ok


def run(folder, deck):
    """Run one deck in its own folder; the log's text, or RecordError on any simulator error."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    bad = [m.group(0) for m in ERROR.finditer(log)]
    if done.returncode != 0 or bad:
        raise RecordError("%s: %s" % (path, bad[0] if bad else "exit code %d" % done.returncode))
    return log


def parse(log, key, count):
    """Lines "key index value..." of a log as {index: [values]}: exactly `count` of them, numeric."""
    out = {}
    for line in log.splitlines():
        tok = line.split()
        if not tok or tok[0] != key:
            continue
        try:
            values = [float(t) for t in tok[1:]]
        except ValueError:
            raise RecordError("garbled line: %r" % line)
        if len(values) < 2 or any(math.isnan(v) for v in values):
            raise RecordError("garbled line: %r" % line)
        out[values[0]] = values[1:]
    if len(out) != count:
        raise RecordError("%d %s lines, not %d" % (len(out), key, count))
    return out


def steps_lsb(currents):
    """Each code's step in LSB, the LSB being the sample's mean step (I(63) - I(0)) / 63."""
    if len(currents) < 2:
        raise RecordError("too few codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise RecordError("the DAC falls from its first code to its last")
    return [(b - a) / lsb for a, b in zip(currents, currents[1:])]


def worst_step(samples):
    """The step furthest from 1 LSB over all samples: (deviation in LSB, step in LSB, sample index,
    code at which the step ends)."""
    worst = None
    for n, currents in enumerate(samples):
        for code, step in enumerate(steps_lsb(currents), start=1):
            if worst is None or abs(step - 1) > abs(worst[1] - 1):
                worst = (abs(step - 1), step, n, code)
    if worst is None:
        raise RecordError("no samples")
    return worst


def monotonic(currents):
    return all(b > a for a, b in zip(currents, currents[1:]))


def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise RecordError("too few samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def match_error(iup, idn):
    """(I_up - I_dn) relative to their mean."""
    if iup <= 0 or idn <= 0:
        raise RecordError("a pump current is not positive: up %g, dn %g" % (iup, idn))
    return (iup - idn) / (0.5 * (iup + idn))


def link(shared, folder):
    """The run's netlist in a sample's folder, linked afresh so that no older netlist stays."""
    path = os.path.join(folder, "netlist.spice")
    if os.path.lexists(path):
        os.remove(path)
    os.symlink(shared, path)


def simulate(jobs):
    """Run (folder, deck) jobs two at a time; logs in order, or the first failure."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def dac_mismatch():
    shared = os.path.join(WORK, "dac_mismatch", "netlist.spice")
    os.makedirs(os.path.dirname(shared), exist_ok=True)
    with open(shared, "w") as f:
        f.write(netlist(["vco", "ctrl"]))
    jobs = []
    for seed in SEEDS:
        folder = os.path.join(WORK, "dac_mismatch", "seed%02d" % seed)
        os.makedirs(folder, exist_ok=True)
        link(shared, folder)
        jobs.append((folder, dac_deck(seed)))
    samples = []
    for log in simulate(jobs):
        table = parse(log, "iosc", 64)
        samples.append([abs(table[float(c)][0]) for c in range(64)])
    dev, step, n, code = worst_step(samples)
    sigmas = []
    for k in range(63):
        sigmas.append(mean_sigma([steps_lsb(s)[k] for s in samples])[1])
    worst_sigma = max(sigmas)
    worst_sigma_code = sigmas.index(worst_sigma) + 1
    rows = []
    for n_s, s in enumerate(samples):
        st = steps_lsb(s)
        rows.append((SEEDS[n_s], s[0], s[MID_CODE], s[MID_CODE + 1], s[63], min(st), max(st), monotonic(s)))
    ok = all(r[7] for r in rows) and worst_sigma <= STEP_BUDGET_LSB
    mean_mid = mean_sigma([s[MID_CODE] for s in samples])[0]
    out = ["# Trim DAC under mismatch", "",
           "Schematic, `make dac_mismatch` (tools/records.py, dac_deck): the VCO and ctrl at tt, 1.8 V, 27 C,",
           "vctrl at 0.8 V, the ring clamped, iota sunk by a 10 uA bench source, every code through ctrl's",
           "decode. I_osc is the sum of the DAC devices' drain currents from an operating point at each code.",
           "The kit's mismatch section of tt with seeds %d to %d, one sample a seed." % (SEEDS[0], SEEDS[-1]), "",
           "| figure | value |", "|---|---|",
           "| samples | %d |" % len(samples),
           "| mean I_osc at the mid code %d | %.3f uA |" % (MID_CODE, mean_mid * 1e6),
           "| monotonic samples | %d of %d |" % (sum(r[7] for r in rows), len(rows)),
           "| worst step over all samples and codes | %.3f LSB (seed %d, step into code %d) |"
           % (step, SEEDS[n], code),
           "| largest sigma of one step over the samples | %.3f LSB (step into code %d) |"
           % (worst_sigma, worst_sigma_code),
           "| budget for that sigma | %.2f LSB |" % STEP_BUDGET_LSB,
           "| result | %s |" % ("met" if ok else "NOT MET"), "",
           "| seed | I_osc(0) uA | I_osc(31) uA | I_osc(32) uA | I_osc(63) uA | least step LSB | largest step LSB | monotonic |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append("| %d | %.4f | %.4f | %.4f | %.4f | %.3f | %.3f | %s |"
                   % (r[0], r[1] * 1e6, r[2] * 1e6, r[3] * 1e6, r[4] * 1e6, r[5], r[6], "yes" if r[7] else "no"))
    out += ["", "Sigma of each step over the samples, LSB (the step into the code named):", ""]
    out += ["| code | sigma |", "|---|---|"] + ["| %d | %.3f |" % (k + 1, s) for k, s in enumerate(sigmas)]
    return "dac_mismatch.md", "\n".join(out) + "\n", ok


def cp_match():
    shared = os.path.join(WORK, "cp_match", "netlist.spice")
    os.makedirs(os.path.dirname(shared), exist_ok=True)
    with open(shared, "w") as f:
        f.write(netlist(["vco", "cp"]))
    jobs = []
    for corner in MATCH_CORNERS:
        for seed in SEEDS:
            folder = os.path.join(WORK, "cp_match", corner, "seed%02d" % seed)
            os.makedirs(folder, exist_ok=True)
            link(shared, folder)
            jobs.append((folder, cp_deck(corner, seed)))
    logs = simulate(jobs)
    out = ["# Pump units under mismatch", "",
           "Schematic, `make cp_match` (tools/records.py, cp_deck): the VCO at the mid code and the pump with",
           "rx_on, up and dn high, so both sources feed vctrl, which a bench source sets from 0.55 to 1.10 V.",
           "iota is sunk by a 10 uA bench source. I_up is the drain current of the VCO's up stack, I_dn that",
           "of the pump's down source, from an operating point at each vctrl. The kit's mismatch section of",
           "each corner's process with seeds %d to %d. The error is (I_up - I_dn) over their mean;" % (SEEDS[0], SEEDS[-1]),
           "the budget is |mean| + 3 sigma within %d %% at every vctrl." % round(MATCH_BUDGET * 100),
           "The down mirror is in the cell as drawn, two 0.75/6 um fingers a side, each a device of its",
           "own with its own mismatch draw (LVS of the drawn pump matches the cell); extraction adds",
           "capacitance only, which does not move these operating points.", "",
           "| corner | vctrl V | I_up mean uA | mean error % | sigma % | abs(mean) + 3 sigma % |",
           "|---|---|---|---|---|---|"]
    ok = True
    worst = {}
    for c_index, corner in enumerate(MATCH_CORNERS):
        tables = [parse(logs[c_index * len(SEEDS) + i], "match", len(VCTRL)) for i in range(len(SEEDS))]
        for v in VCTRL:
            key = round(v, 3)
            errors = [match_error(abs(t[key][0]), abs(t[key][1])) for t in tables]
            mean, sigma = mean_sigma(errors)
            iup = mean_sigma([abs(t[key][0]) for t in tables])[0]
            total = abs(mean) + 3 * sigma
            ok = ok and total <= MATCH_BUDGET
            if corner not in worst or total > worst[corner][0]:
                worst[corner] = (total, v, mean, sigma)
            out.append("| %s | %.2f | %.3f | %+.2f | %.2f | %.2f |"
                       % (corner, v, iup * 1e6, mean * 100, sigma * 100, total * 100))
    out += ["", "| corner | worst abs(mean) + 3 sigma % | at vctrl V |", "|---|---|---|"]
    for corner, (total, v, mean, sigma) in worst.items():
        out.append("| %s | %.2f | %.2f |" % (corner, total * 100, v))
    out += ["", "Result: %s." % ("met" if ok else "NOT MET")]
    return "cp_match.md", "\n".join(out) + "\n", ok


def main(argv):
    records = {"dac_mismatch": dac_mismatch, "cp_match": cp_match, "cp_start": cp_start}
    if len(argv) != 2 or argv[1] not in records:
        raise SystemExit("usage: python3 -m tools.records %s" % "|".join(records))
    try:
        name, text, ok = records[argv[1]]()
    except RecordError as error:
        name, text, ok = argv[1] + ".md", "# %s\n\nThe run failed: %s\n" % (argv[1], error), False
    folder = os.path.join(ROOT, "doc", "records")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
