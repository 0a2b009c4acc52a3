"""ctrl_check: the function of ctrl alone at tt, ss_cold and ff_hot (recorded make target, not a
signoff bench): the 64 trim codes, the clamp's order around vco_on, the 16-edge preset window, warm
and its clears, the modes' levels and the current in power-down. Writes doc/records/ctrl_check.md.

ctrl drives copies of the switch gates that its outputs reach in the other cells (read from
cells/*.spice through cells/vitaclock.spice) and the top's wire loads on a supply of their own, so
that the supply current is ctrl's alone. Its pins come through kit buffers, and its clock is a
100 MHz bench clock that is held high while clamp is high, as the clamped VCO holds clk.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools import edges, records, sequencing  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PAIRS = (("vco_on", "vco_onb"), ("rx_on", "rx_onb"), ("hold", "holdb"), ("preset", "presetb"),
         ("clamp", "clampb"))
OUTPUTS = tuple(name for pair in PAIRS for name in pair)
SAVED = ("clk", "en", "rst_n", "test") + OUTPUTS + ("xctrl.warm",)
SWITCH_LINES = ("bin0", "bin1") + tuple("seg%d" % k for k in range(1, 16))
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__or2_1")
PERIOD = 10e-9
EDGE = 0.1e-9
CODE = 42
WORK = os.path.join(ROOT, "build", "ctrl_check")
RESULT = os.path.join(ROOT, "doc", "records", "ctrl_check.md")
WINDOW_EDGES = 16
OFF_BUDGET_A = 0.1e-6
EDGE_BUDGET_S = 1.5e-9

# the mode sequence (s): pins as (time, level) steps
NS = 1e-9
EN = [(0, 0), (60 * NS, 1), (400 * NS, 0), (700 * NS, 1), (1200 * NS, 0), (1700 * NS, 1)]
RST_N = [(0, 0), (20 * NS, 1), (900 * NS, 0), (920 * NS, 1)]
TEST = [(0, 0), (1300 * NS, 1), (1500 * NS, 0)]
STOP = 2000 * NS
WINDOWS = (("enable with warm 0", 60 * NS), ("rst_n pulse with en high", 900 * NS),
           ("enable after test", 1700 * NS))
NO_PRESET = ("enable with warm 1", 700 * NS, 895 * NS)
WARM = ((395 * NS, 1), (690 * NS, 1), (895 * NS, 1), (915 * NS, 0), (1290 * NS, 1), (1450 * NS, 0))
ON = dict(vco_on=1, rx_on=1, hold=1, preset=0, clamp=0)
STATES = (("FIRST", 100 * NS, dict(ON, preset=1)), ("RUN", 390 * NS, ON),
          ("OFF", 690 * NS, dict(vco_on=0, rx_on=0, hold=0, preset=0, clamp=1)), ("RUN", 890 * NS, ON),
          ("TEST", 1450 * NS, dict(vco_on=1, rx_on=0, hold=1, preset=1, clamp=0)),
          ("OFF", 1690 * NS, dict(vco_on=0, rx_on=0, hold=0, preset=0, clamp=1)))
OFF_SPANS = ((600 * NS, 690 * NS), (1600 * NS, 1690 * NS))

# the power-down deck: a preset window, 100 us of power-down, an enable with warm 1
SLEEP_S = 100e-6
EN_SLEEP = [(0, 0), (60 * NS, 1), (400 * NS, 0), (400 * NS + SLEEP_S, 1)]
STOP_SLEEP = 600 * NS + SLEEP_S


def pwl(steps):
    if len(steps) == 1:
        return "dc %s" % ("{vdd}" if steps[0][1] else "0")
    points = []
    for t, level in steps:
        v = "{vdd}" if level else "0"
        if t == 0:
            points.append("0 %s" % v)
        else:
            points += ["%.12g %s" % (t, "{vdd}" if not level else "0"), "%.12g %s" % (t + EDGE, v)]
    return "pwl(%s)" % " ".join(points)


def clock(spans):
    """A 100 MHz square wave that runs only inside the given spans, as PWL points; it rises a
    quarter period into each span."""
    points = [(0.0, "0")]
    for start, stop in spans:
        t = start + PERIOD / 4
        while t + PERIOD <= stop:
            points += [(t, "0"), (t + EDGE, "{vdd}"), (t + PERIOD / 2, "{vdd}"), (t + PERIOD / 2 + EDGE, "0")]
            t += PERIOD
    return "pwl(%s)" % " ".join("%.12g %s" % p for k, p in enumerate(points) if k == 0 or p[0] > points[k - 1][0])


def run_edges(en, test):
    """Times at which run = en | test rises and falls."""
    times = sorted({t for t, _ in en + test if t > 0})

    def level(steps, t):
        return [v for ts, v in steps if ts <= t][-1]
    out, last = [], 0
    for t in times:
        now = level(en, t) | level(test, t)
        if now != last:
            out.append((t, bool(now)))
        last = now
    return out


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        raw = raw.split(" $ ")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return lines


def switch_loads(outputs):
    """Copies of every gate that the named ctrl outputs reach in the top's other cells, with their
    drain, source and body at the rail, and the top's wire loads on those nets. Kit cells are copied
    whole, their other pins at 0."""
    top = logical_lines(open(os.path.join(ROOT, "cells", "vitaclock.spice")).read())
    out, kit = [], set()
    for line in top:
        tok = line.split()
        if tok[0].lower().startswith("c") and tok[1] in outputs:
            out.append("%s_load %s 0 %s" % (tok[0], tok[1], tok[3]))
        if not tok[0].lower().startswith("x") or tok[-1] == "ctrl":
            continue
        cell = tok[-1]
        path = os.path.join(ROOT, "cells", cell + ".spice")
        if not os.path.exists(path):
            continue
        body = logical_lines(open(path).read())
        ports = body[0].split()[2:]
        if len(ports) != len(tok) - 2:
            raise records.RecordError("%s: %d ports, the top's instance gives %d" % (cell, len(ports), len(tok) - 2))
        nets = dict(zip(ports, tok[1:-1]))
        for dev in body[1:]:
            d = dev.split()
            if not d[0].lower().startswith("x"):
                continue
            model = next((x for x in d if x.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet"))), None)
            if model and nets.get(d[2]) in outputs:
                rail = "0" if "nfet" in model else "vload"
                params = " ".join(d[d.index(model) + 1:])
                out.append("%s_%s %s %s %s %s %s %s" % (tok[0], d[0], rail, nets[d[2]], rail, rail, model, params))
            kit_model = d[-1] if d[-1].startswith("sky130_fd_sc_hd__") else None
            if kit_model and any(nets.get(p) in outputs for p in d[1:-1]):
                pins = [nets[p] if nets.get(p) in outputs else "vload" if p == "vdd" else "0" for p in d[1:-1]]
                out.append("%s_%s %s %s" % (tok[0], d[0], " ".join(pins), kit_model))
                kit.add(kit_model)
    return out, sorted(kit)


def ctrl_instance():
    return ["xctrl vdd 0 en rst_n test clk %s" % " ".join(OUTPUTS),
            "+ trim0 trim1 trim2 trim3 trim4 trim5 %s ctrl" % " ".join(SWITCH_LINES)]


def supplies():
    return ["vdd vdd 0 {vdd}", "vload vload 0 {vdd}", "vbench vbench 0 {vdd}"]


def pin(name, wave):
    return ["v%s %s_src 0 %s" % (name, name, wave),
            "xbuf_%s %s_src 0 0 vbench vbench %s sky130_fd_sc_hd__buf_2" % (name, name, name)]


def trims(code):
    lines = []
    for b in range(6):
        lines += pin("trim%d" % b, "dc %s" % ("{vdd}" if (code >> b) & 1 else "0"))
    return lines


def sequence_deck(corner, loads, en, rst_n, test, spans, stop, step, name):
    lines = ["* ctrl check: %s" % name, records.header(corner, 1, mismatch=False), ".include netlist.spice"]
    lines += supplies() + loads
    lines += pin("en", pwl(en)) + pin("rst_n", pwl(rst_n)) + pin("test", pwl(test)) + trims(CODE)
    lines += ["vosc osc 0 %s" % clock(spans),
              "xclk osc clamp 0 0 vbench vbench clk sky130_fd_sc_hd__or2_1",
              "cclk clk 0 40f"]
    lines += ctrl_instance()
    lines += [".save %s i(vdd)" % " ".join("v(%s)" % n for n in SAVED), ".control",
              "tran %s %g 0 %s" % (step, stop, step), "let idd = -i(vdd)",
              "wrdata wave.txt %s idd" % " ".join("v(%s)" % n for n in SAVED),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode_deck(corner, loads):
    lines = ["* ctrl check: the trim decode at every code", records.header(corner, 1, mismatch=False),
             ".include netlist.spice"]
    lines += supplies() + loads
    lines += ["ven en 0 0", "vrst_n rst_n 0 0", "vtest test 0 0", "vclk clk 0 {vdd}"]
    lines += ["vtrim%d trim%d 0 0" % (b, b) for b in range(6)]
    lines += ctrl_instance() + [".control"]
    vdd = records.ALL_CORNERS[corner][2]
    for code in range(64):
        lines += ["alter vtrim%d dc = %g" % (b, vdd if (code >> b) & 1 else 0) for b in range(6)]
        lines += ["op"] + ["let s%s = v(%s)" % (n, n) for n in SWITCH_LINES]
        lines.append("echo \"code %d %s\"" % (code, " ".join("$&s%s" % n for n in SWITCH_LINES)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def waves(folder):
    names = SAVED + ("idd",)
    cols = records.read_columns(os.path.join(folder, "wave.txt"), len(names))
    return cols[0], dict(zip(names, cols[1:]))


def judge_sequence(t, w, vdd):
    r = {}
    r["windows"] = [(name,) + sequencing.preset_window(t, w["clk"], w["preset"], vdd, start)
                    for name, start in WINDOWS]
    r["margins"] = [(when, rising, sequencing.clamp_margin(t, w["vco_on"], w["clamp"], vdd, when, rising))
                    for when, rising in run_edges(EN, TEST)]
    lo, hi = NO_PRESET[1], NO_PRESET[2]
    r["stray_preset"] = max(v for tk, v in zip(t, w["preset"]) if lo <= tk <= hi)
    r["warm"] = [(when, bit, sequencing.value_at(t, w["xctrl.warm"], when)) for when, bit in WARM]
    wrong = []
    for state, when, expected in STATES:
        full = dict(expected)
        full.update({b: 1 - expected[a] for a, b in PAIRS})
        wrong += [(state, when) + x for x in sequencing.levels(t, w, when, full, vdd)]
    r["levels"] = wrong
    r["off_a"] = max(sequencing.mean_over(t, w["idd"], a, b) for a, b in OFF_SPANS)
    r["slowest"] = max((max(sequencing.transitions(t, w[n], vdd)), n) for n in OUTPUTS)
    return r


def judge_sleep(t, w, vdd):
    wake = EN_SLEEP[-1][0]
    warm = sequencing.value_at(t, w["xctrl.warm"], wake - 10 * NS)
    stray = max(v for tk, v in zip(t, w["preset"]) if tk >= wake)
    return dict(sleep_warm=warm, sleep_preset=stray)


def check_corner(corner, netlist):
    vdd = records.ALL_CORNERS[corner][2]
    loads, _ = switch_loads(OUTPUTS + SWITCH_LINES)
    base = os.path.join(WORK, corner)
    jobs = []
    for name, deck in (("decode", decode_deck(corner, loads)),
                       ("sequence", sequence_deck(corner, loads, EN, RST_N, TEST, [(0, STOP)], STOP,
                                                  "0.1n", "modes, windows and clears")),
                       ("sleep", sequence_deck(corner, loads, EN_SLEEP, RST_N[:2], [(0, 0)],
                                               [(0, EN_SLEEP[2][0]), (EN_SLEEP[3][0], STOP_SLEEP)],
                                               STOP_SLEEP, "20n", "100 us of power-down"))):
        folder = os.path.join(base, name)
        os.makedirs(folder, exist_ok=True)
        records.link(netlist, folder)
        jobs.append((folder, deck))
    logs = records.simulate(jobs)
    table = {int(k): dict(zip(SWITCH_LINES, v)) for k, v in records.parse(logs[0], "code", 64).items()}
    result = dict(decode_wrong=sequencing.decode_errors(table, vdd),
                  decode_margin=sequencing.decode_margin(table, vdd))
    result.update(judge_sequence(*waves(jobs[1][0]), vdd))
    result.update(judge_sleep(*waves(jobs[2][0]), vdd))
    return result


def met(r, vdd):
    return (not r["decode_wrong"]
            and all(n == WINDOW_EDGES for _, n, _ in r["windows"])
            and all(m > 0 for _, _, m in r["margins"])
            and r["stray_preset"] < sequencing.LOW * vdd
            and all((v > (1 - sequencing.LOW) * vdd) if bit else (v < sequencing.LOW * vdd)
                    for _, bit, v in r["warm"])
            and not r["levels"]
            and r["off_a"] < OFF_BUDGET_A
            and r["slowest"][0] < EDGE_BUDGET_S
            and r["sleep_warm"] > (1 - sequencing.LOW) * vdd
            and r["sleep_preset"] < sequencing.LOW * vdd)


def mos_count():
    text = logical_lines(open(os.path.join(ROOT, "cells", "ctrl.spice")).read())
    return sum(1 for line in text if re.search(r"\bsky130_fd_pr__[np]fet", line) and line.lower().startswith("x"))


def write(results, commit):
    text = ["# ctrl check", "",
            "Written by `make ctrl_check` (benches/ctrl_check.py) from the cells of %s. Schematic; ctrl "
            "holds %d MOS. ctrl alone drives copies of the switch gates that its outputs reach in the "
            "other cells and the top's wire loads, its pins come through kit buffers, and clk is a "
            "100 MHz bench clock held high while clamp is high, as the clamped VCO holds it. Each corner "
            "runs the 64 trim codes as operating points, a mode sequence at a 0.1 ns step cap (trim code "
            "%d), and 100 us of power-down at a 20 ns cap, device bypass off." % (commit, mos_count(), CODE),
            "",
            "The sequence raises en at 60 ns with warm 0, lowers it at 400 ns and raises it again at "
            "700 ns with warm 1, pulses rst_n low from 900 to 920 ns with en high, lowers en at 1200 ns, "
            "holds test high from 1300 to 1500 ns and raises en at 1700 ns. A preset window counts the "
            "clock's falling edges from its start (en rising, or rst_n falling) to preset's fall "
            "through half the supply. The clamp margin is taken between 90 %% crossings: from vco_on "
            "up to clamp down as run rises, from clamp up to vco_on down as run falls. A level is clean "
            "within %d %% of a rail. The slowest edge is the longest 10 to 90 %% transition of the ten "
            "mode outputs over the sequence, against %.1f ns. The power-down current is ctrl's mean "
            "supply current 600 to 690 ns and 1600 to 1690 ns, against %.1f uA." % (
                round(sequencing.LOW * 100), EDGE_BUDGET_S * 1e9, OFF_BUDGET_A * 1e6),
            "",
            "| check | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    rows = []

    def row(label, fn):
        cells = []
        for corner in CORNERS:
            r = results[corner]
            cells.append("failed" if "failed" in r else fn(r))
        rows.append("| %s | %s |" % (label, " | ".join(cells)))
    row("trim codes decoded right (of 64)",
        lambda r: "%d" % (64 - len({c for c, _, _, _ in r["decode_wrong"]})))
    row("largest distance of a switch line from its rail (mV)", lambda r: "%.1f" % (r["decode_margin"] * 1e3))
    for k, (name, _) in enumerate(WINDOWS):
        row("preset window, %s (falling edges)" % name, lambda r, k=k: "%d" % r["windows"][k][1])
    row("least clamp margin as run rises (ns)",
        lambda r: "%.2f" % (min(m for _, up, m in r["margins"] if up) * 1e9))
    row("least clamp margin as run falls (ns)",
        lambda r: "%.2f" % (min(m for _, up, m in r["margins"] if not up) * 1e9))
    row("preset at most, %s (V)" % NO_PRESET[0], lambda r: "%.3f" % r["stray_preset"])
    row("warm as expected (of %d times)" % len(WARM),
        lambda r: "%d" % sum(1 for _, bit, v in r["warm"]
                             if (v > (1 - sequencing.LOW) * records.ALL_CORNERS[r["corner"]][2]) == bool(bit)))
    row("output levels wrong in FIRST, RUN, OFF, TEST", lambda r: "%d" % len(r["levels"]))
    row("slowest output edge, 10 to 90 % (ns)", lambda r: "%.2f (%s)" % (r["slowest"][0] * 1e9, r["slowest"][1]))
    row("supply current in power-down (nA)", lambda r: "%.2f" % (r["off_a"] * 1e9))
    row("warm after 100 us of power-down (V)", lambda r: "%.3f" % r["sleep_warm"])
    row("preset at most after that enable (V)", lambda r: "%.3f" % r["sleep_preset"])
    text += rows
    failed = ["%s: %s" % (c, results[c]["failed"]) for c in CORNERS if "failed" in results[c]]
    wrong = []
    for c in CORNERS:
        r = results[c]
        if "failed" in r:
            continue
        wrong += ["%s: code %d, %s at %.3f V, not %d" % (c, code, name, v, bit)
                  for code, name, v, bit in r["decode_wrong"][:5]]
        wrong += ["%s: %s at %.0f ns, %s at %.3f V" % (c, s, when * 1e9, name, v) for s, when, name, v in r["levels"]]
    ok = not failed and all(met(results[c], records.ALL_CORNERS[c][2]) for c in CORNERS)
    if failed or wrong:
        text += [""] + ["- " + x for x in failed + wrong]
    text += ["", "Result: %s." % ("met" if ok else "NOT MET")]
    os.makedirs(os.path.dirname(RESULT), exist_ok=True)
    with open(RESULT, "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return ok


def main():
    commit = records.cells_commit()
    os.makedirs(WORK, exist_ok=True)
    netlist = os.path.join(WORK, "netlist.spice")
    _, load_kit = switch_loads(OUTPUTS + SWITCH_LINES)
    with open(netlist, "w") as f:
        f.write(records.netlist(["ctrl"], kit_cells=list(KIT_CELLS) + load_kit))
    results = {}
    for corner in CORNERS:
        try:
            results[corner] = check_corner(corner, netlist)
        except (records.RecordError, edges.WaveformError, ValueError, KeyError) as e:
            results[corner] = dict(failed="%s: %s" % (type(e).__name__, e))
        results[corner]["corner"] = corner
    return 0 if write(results, commit) else 1


if __name__ == "__main__":
    sys.exit(main())
