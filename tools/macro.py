"""The macro in its bench: decks around the top subcircuit `vitaclock`, and the trim search.

Every deck feeds the macro as the port table says (vitaclock architecture, section 2): one supply
pin from {vdd}; ibias 10 uA pushed into its pin by a zero-TC source that is not counted in I(vdd);
the line from a 50 ohm a leg source, +-50 mV a leg around 1.2 V with 1 ns edges; digital inputs
through kit buffers on a separate bench supply; dout and rclk loaded by a kit flop (dout on its D,
rclk on its clock) and 20 fF each.

The trim search finds the code of the trim logic's algorithm (tools/search.py, bracket_search) on
the VCO alone in one ngspice process. Every run searches for itself and keeps nothing for another
run.
"""
import os

import numpy

from tools import edges
from tools import ngshared
from tools import pattern
from tools import search

CLAMP_S = 2e-9            # clamp released: the ring starts with a full edge
# The ring settles within 30 ns of its clamped start: 40 ns and 12 periods read the frequency of
# 100 ns and 16 periods within 0.01 % at tt, ss_hot and ff_cold (0.1 ns cap) and at the drift ends
# ss, 1.62 V, -40 C and ff, 1.98 V, 85 C (50 ps cap), extracted VCO.
SETTLE_S = 40e-9
PERIODS = 12
F_MIN = 50e6

# Step caps. Device bypass is off in every transient (header_lines), because it moved the ring's
# simulated period by 0.4 to 1 % and made one delay cell's period wander. CONVERGED is the trim
# rows' cap: halving it to HALVED moved the ring by 0.01 % at tt, where a tighter reltol at a 100 ps
# cap did not help. MACRO is the whole-macro transients' own, and the acquire and wake benches search
# with it too, so that any error of the cap is the same in the search and in the macro. At 0.2 ns
# the data sampler misread a 250 mV eye at ff_cold (doc/notes/ff-cold-step-cap.md), and at 0.3 ns
# the kit flops of the retiming chain missed a bit at tt (doc/notes/step-cap-retiming.md), both
# with bypass on.
CONVERGED = "50p"
HALVED = "25p"
MACRO = "0.1n"
MAXSTEP_MACRO = MACRO
# The wake bench's 100 us of power-down, where nothing but the held control voltage moves, runs as a
# transient of its own at a 20 ns cap; where the circuit moves, the wake bench keeps the macro's cap
# (doc/notes/wake-step-cap.md: at a 5 ns cap the ring ran at 74 MHz at tt).
MAXSTEP_SLEEP = "20n"


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise SystemExit("environment variable %s is not set: run this bench through signoff" % name)
    return v


BENCH_KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxtp_1")


def kit_cells(names, defined=""):
    """The kit's SPICE of each named standard cell that `defined` (netlist text) does not define."""
    kit = os.path.join(env("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice")
    text = open(kit).read()
    defined = defined.lower()
    out = []
    for name in names:
        if (".subckt %s " % name) in defined:
            continue
        i = text.find(".subckt %s " % name)
        if i < 0:
            raise SystemExit("kit cell %s not found in %s" % (name, kit))
        j = text.find(".ends", i)
        out.append(text[i:j] + ".ends\n")
    return "\n".join(out)


def bench_kit_cells():
    """The kit cells that the bench itself uses (input buffers, output loads), as a file in the run
    folder: each copied from the kit's SPICE unless the netlist of the blocks already defines it."""
    path = os.path.join(env("SIGNOFF_DIR"), "bench_kit_cells.spice")
    with open(path, "w") as f:
        f.write("* kit cells used by the bench, copied from the kit's SPICE\n")
        f.write(kit_cells(BENCH_KIT_CELLS, open(env("SIGNOFF_NETLIST")).read()))
    return path


def header_lines(vdd=None, temp=None, header=None):
    """Include lines: the run's corner header (or `header` in its place), then an own .temp and
    supply where given."""
    out = [".include %s" % (header or env("SIGNOFF_HEADER"))]
    out.append(".options bypass=0")
    if temp is not None:
        out.append(".temp %g" % temp)
    if vdd is not None:
        out.append(".param vdd=%g" % vdd)
    out.append(".include %s" % env("SIGNOFF_NETLIST"))
    out.append(".include %s" % bench_kit_cells())
    out.append(".include %s" % os.path.join(ROOT, "cells", "vitaclock.spice"))
    return out


def digital_input(name, pwl_or_dc):
    """A digital pin driven from a bench source through a kit buffer on the bench supply vbench."""
    return ["v%s %s_src 0 %s" % (name, name, pwl_or_dc),
            "xbuf_%s %s_src 0 0 vbench vbench %s sky130_fd_sc_hd__buf_1" % (name, name, name)]


def dac_switches(code):
    """The VCO's DAC switch lines for a trim code, as ctrl decodes them: bin0 and bin1 are the two
    low bits, and seg k is on while the upper four bits are at least k. Returns (name, on) pairs."""
    if not 0 <= code <= 63:
        raise ValueError("trim code %r is not 0 to 63" % (code,))
    lines = [("bin0", code & 1), ("bin1", (code >> 1) & 1)]
    return lines + [("seg%d" % k, int((code >> 2) >= k)) for k in range(1, 16)]


def trim_sources(code, prefix="vtrim"):
    lines = []
    for b in range(6):
        lines += digital_input("trim%d" % b, "dc {%s}" % ("vdd" if (code >> b) & 1 else "0"))
    return lines


def macro_lines(line_p="dc 0", line_n="dc 0"):
    """Supplies, bias, line source and loads around the macro instance xdut."""
    return [
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "iib 0 ibias 10u",
        "vlp lp 0 %s" % line_p,
        "vln ln 0 %s" % line_n,
        "vcmp lpc lp 1.2",
        "vcmn lnc ln 1.2",
        "rsp lpc rxp 50",
        "rsn lnc rxn 50",
        "xdut vdd 0 rxp rxn ibias en rst_n test trim0 trim1 trim2 trim3 trim4 trim5 dout rclk vitaclock",
        "xld rclk dout 0 0 vbench vbench ld_q sky130_fd_sc_hd__dfxtp_1",
        "cld_dout dout 0 20f",
        "cld_rclk rclk 0 20f",
    ]


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def vco_alone_circuit(code, vco_supply="vdd"):
    """The VCO alone as test mode runs it, below its supplies and the hi and lo levels: clamp inputs,
    the DAC's switch lines at `code`, bias, lf (preset), cp (off), vco on `vco_supply`, clock loads."""
    lines = []
    lines += digital_input("clamp", "pwl(0 {vdd} %g {vdd} %g 0)" % (CLAMP_S, CLAMP_S + 0.1e-9))
    lines += digital_input("clampb", "pwl(0 0 %g 0 %g {vdd})" % (CLAMP_S, CLAMP_S + 0.1e-9))
    # The DAC's switch lines come from bench buffers as ctrl's decode would drive them: ctrl's kit
    # cells, static in test mode, tripled the search's time; the test-pin check of the trim bench
    # and the whole-macro benches take the code through ctrl.
    for name, on in dac_switches(code):
        lines += digital_input(name, "dc {%s}" % ("vdd" if on else "0"))
    lines += [
        "xbias vdd 0 ibias hi lo lo hi iota irx bias",
        "xrxl irx irx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlf vdd 0 vctrl hi lo hi lo lf",
        "xcp vdd 0 lo hi lo hi lo hi hi lo icp_ref icp_up vctrl cp_fol cp_fol cp",
        "xvco %s 0 vctrl bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 hi lo clamp clampb iota icp_ref icp_up clk clkb vi_fb vi_fb vco" % vco_supply,
        "cld_clk clk 0 40f",
        "cld_clkb clkb 0 40f",
    ]
    return lines


def vco_alone_deck(path, vdd, temp, code=32):
    """The trim search's circuit: the VCO alone at mid-range, as test mode runs it.

    bias, lf and vco as in the macro, with the charge pump (off, as in test mode) on icp_ref; the
    control pins that ctrl drives in TEST (vco_on, hold, preset on; rx_on off; clamp released after a
    clamped start) come from kit buffers on the bench supply; clk and clkb carry 40 fF each, the gate
    and wire load of the detector and sampler clock gates. The operating point starts with the ring
    clamped and C_lf preset, so the ring starts with a full edge at mid-range.
    """
    hi_lo = [
        "vhi hi_src 0 {vdd}",
        "vlo lo_src 0 0",
        "xbuf_hi hi_src 0 0 vbench vbench hi sky130_fd_sc_hd__buf_1",
        "xbuf_lo lo_src 0 0 vbench vbench lo sky130_fd_sc_hd__buf_1",
    ]
    lines = ["* vitaclock trim search: the VCO alone at mid-range (test mode)"]
    lines += header_lines(vdd=vdd, temp=temp)
    lines += ["vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "iib 0 ibias 10u"] + hi_lo
    lines += vco_alone_circuit(code)
    lines += [".save clk", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def set_code(sim, code, vdd):
    for name, on in dac_switches(code):
        sim.command("alter v%s dc=%g" % (name, vdd if on else 0.0))


def window(sim, code, vdd, step):
    """Frequency (Hz) at this code over PERIODS clock periods after SETTLE_S, from a fresh clamped
    start, at the step cap `step`."""
    set_code(sim, code, vdd)
    sim.command("destroy all")
    stop = SETTLE_S + (PERIODS + 1) / F_MIN
    sim.command("tran %s %g 0 %s" % (step, stop, step))
    t = sim.vector("time")
    v = sim.vector("clk")
    try:
        return search.window_frequency(t, v, 0.3 * vdd, 0.7 * vdd, SETTLE_S, PERIODS)
    except edges.WaveformError as e:
        raise ngshared.SimError("code %d: the VCO does not run above %g MHz in test mode (%s)"
                                % (code, F_MIN / 1e6, e))


def load_vco_alone(sim, path, vdd, temp, code):
    """Write the VCO-alone deck for a supply and temperature, and load it in place of the
    session's last circuit."""
    vco_alone_deck(path, vdd=vdd, temp=temp, code=code)
    sim.command("remcirc")
    sim.command("source %s" % path)


def searched_session(wd, step, log=print):
    """A new ngspice session in the run folder, and the code that the trim logic's search finds at
    1.8 V and 27 C on the run's process with this step setting. Returns the session, the code and
    the frequency at the code (Hz)."""
    sim = ngshared.Session(os.path.join(wd, "ngspice.log"))
    deck = os.path.join(wd, "trim_search.sp")
    vco_alone_deck(deck, vdd=1.8, temp=27)
    sim.command("source %s" % deck)
    freqs = {}

    def count_of(code):
        freqs[code] = window(sim, code, 1.8, step)
        return search.gate_count(freqs[code])
    code, counts = search.bracket_search(count_of, log=log)
    log("search: code %d, count %d, %.4f MHz (cap %s)" % (code, counts[code], freqs[code] / 1e6, step))
    return sim, code, freqs[code]


def field_deck(title, bits, t0, tb, code, saved):
    """A whole-macro deck from the field condition: C_lf at 0 V, rst_n low until 20 ns, en raised
    as the burst `bits` begins at t0, the trim pins at `code`, `saved` nodes kept."""
    lines = ["* " + title]
    lines += header_lines()
    lines += macro_lines(**line_sources(pattern.pwl(bits, t0, tb, 0.05)))
    lines += digital_input("en", "pwl(0 0 %g 0 %g {vdd})" % (t0, t0 + 0.1e-9))
    lines += digital_input("rst_n", "pwl(0 0 20n 0 20.1n {vdd})")
    lines += digital_input("test", "dc 0")
    lines += trim_sources(code)
    lines += [".ic v(xdut.xlf.ctop)=0", ".save %s" % " ".join(saved), ".end"]
    return lines


def line_sources(leg, offset=0.0):
    """The two legs' PWL arguments for macro_lines, from one leg's (time, value) pairs, with a
    differential offset (V) split between the legs."""
    return dict(line_p="pwl(%s)" % pattern.pwl_text([(t, v + 0.5 * offset) for t, v in leg]),
                line_n="pwl(%s)" % pattern.pwl_text([(t, -v - 0.5 * offset) for t, v in leg]))


def run_macro(sim, path, lines, t_stop, maxstep=None, t_keep=0.0):
    """Write a whole-macro deck, load it in place of the last circuit, and run its transient
    (step cap MAXSTEP_MACRO unless another is given; results kept from t_keep on)."""
    maxstep = maxstep or MAXSTEP_MACRO
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    sim.command("remcirc")
    sim.command("source %s" % path)
    sim.command("tran %s %g %g %s" % (maxstep, t_stop, t_keep, maxstep))


def node_state(sim):
    """The last value of every circuit node of the current plot (run with `.save all`), for the
    next transient's .ic lines: branch currents and the models' internal body nodes (m.*#body,
    #dbody, #sbody), which the operating point under the .ic sets again, are left out."""
    state = {}
    for name in sim.vector_names():
        low = name.lower()
        if low == "time" or "#branch" in low or low.startswith("m.") or low.startswith("i(") \
                or low.endswith(("#body", "#dbody", "#sbody")):
            continue
        v = sim.vector(name)
        state[name] = float(v[-1])
    if not state:
        raise ngshared.SimError("no node voltages to hand on")
    return state


def handed_on(sim, state, nodes, tol=1e-3):
    """Check that a transient started from the handed-on state: each node's first value within
    `tol` volts of the value that the last transient ended on. Raises SimError otherwise."""
    for n in nodes:
        v0 = float(sim.vector(n)[0])
        if abs(v0 - state[n]) > tol:
            raise ngshared.SimError("the state was not handed on at %s: %.4f V, not %.4f V"
                                    % (n, v0, state[n]))


def ic_lines(state, deck_lines):
    """.ic lines for the handed-on node voltages, less the nodes of the deck's own voltage sources
    (their values are set; ngspice's KLU solver can't hold such a node by .ic and stops)."""
    driven = set()
    for line in deck_lines:
        tok = line.split()
        if tok and tok[0][0] in "vV":
            driven.update(t.lower() for t in tok[1:3])
    return [".ic v(%s)=%.9g" % (n, v) for n, v in sorted(state.items()) if n.lower() not in driven]


def retimed_bits(sim, vdd, tb, after=0.0):
    """rclk rising edges after `after` (each at least a bit before the record ends) and the bit that
    each launches on dout, read half a bit later."""
    t = sim.vector("time")
    rises = edges.crossings(t, sim.vector("rclk"), 0.3 * vdd, 0.7 * vdd, "rise")
    rises = rises[(rises > after) & (rises < t[-1] - tb)]
    rx = (numpy.interp(rises + 0.5 * tb, t, sim.vector("dout")) > 0.5 * vdd).astype(int)
    return rises, rx
