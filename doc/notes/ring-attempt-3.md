# Ring delay cell, attempt 3

## Design

The cell keeps the attempt-2 ramp (ring-attempt-2.md). Each of the five cells charges and
discharges its ramp node with 1.25 I_osc from cascoded copies of L = 0.5 um through switches driven
by the previous cell's output. A trip inverter senses the ramp, an output inverter drives the next
cell, and output-driven snap followers, enabled only in the ramp's own direction, take the node to
the rail after the trip. The reference diodes (xnref, xpref) sit under cascodes of the same kind, so
their drains sit where the copies' drains sit. Three things changed.

The cascode gates vcn and vcp take the bias cell's current. A half copy of the iota diode feeds
5 uA into the vcn diode, and a quarter copy of nb draws 2.5 uA from the vcp diode. Nothing in the
trim loop depends on them, and osc_n carries only the reference diodes and the NMOS copies. With
vcn and vcp fed from osc_n the period wandered at the macro's step (ring-cascode-bias-wander.md).

The trip inverter is half the attempt-2 width (1.26/0.35 and 0.63/0.15 um, lvt), and the ramp
node's MIM capacitor is 6.2 fF. The attempt-2 gate holds as much charge as the MIM capacitor and
that charge does not scale with vdd (ring-trip-gate-charge.md).

The output inverters are 0.42/0.84 um, so that the frequency converges at a 50 ps step
(ring-output-edge-step.md).

The clamps, the clock buffers (from cell 2's output) and the subcircuit's ports are those of
attempt 2. In power-down, iota at vdd and nb at vss cut the two feeds, xnoffvcn and xpoffvcp take vcn
to vss and vcp to vdd, osc_n and osc_p go to their rails through the existing switches, and the
clamp holds every ramp node at a rail, so the trip inverters draw no crowbar current.

## Results

Ring figures are from `make ring` (benches/ring.py, doc/ring-ratio.md of the same commit), schematic,
VCO alone at code 32 with vctrl at vmid, 20 ps cap with bypass off, on the cells of commit 3956369,
whose cells differ from the final ones only in comments.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| f at 1.8 V, 27 C (MHz) | 103.73 | 81.86 | 132.98 | about 100 at tt |
| ratio error, worst (%) | +2.90 (1.62 V, 85 C) | -4.36 (1.62 V, -40 C) | +2.10 (1.62 V, 85 C) | within 2 |
| ratio error, span (%) | -2.56 to +2.90 | -4.36 to +3.50 | -2.07 to +2.10 | |
| clk and clkb duty (%) | 49.0 to 50.7 | 48.5 to 51.3 | 48.8 to 51.1 | 50 +- 3 |
| ring and clocks at 1.8 V, 27 C (uA) | 187.6 | 162.9 | 220.7 | first cut 154.0 at tt |
| f change, 50 ps cap halved (%) | +0.086 | +0.029 | +0.100 | under 0.1 |
| f change, 20 ps cap halved (%) | +0.015 | +0.013 | +0.003 | |

The ring runs over the trim range at ss, 1.62 V, -40 C (I_osc 0.63 to 1.36 of its mid-code value,
57.5 to 91.7 MHz, osc_n at most 0.72 V) and at ff, 1.98 V, 85 C (0.62 to 1.37, 93.8 to 157.3 MHz),
with clk duty 48.3 to 51.6 %.

Period wander, from scratch runs of the ring bench's deck at tt, 1.8 V, 27 C, code 32 (schematic,
20 periods from 60 ns), as in ring-attempt-2-acquisition.md:

| cell | cap, bypass | f (MHz) | period, standard deviation (ps) | period, peak to peak (ps) | I_osc a period, standard deviation (%) |
|---|---|---|---|---|---|
| attempt 3 | 0.1 ns, on | 104.86 | 7.0 | 25.0 | 0.059 |
| attempt 2 | 0.1 ns, on | 99.95 | 279.4 | 1303.6 | 3.29 |
| first cut | 0.1 ns, on | 100.57 | 3.0 | 10.5 | 0.029 |
| attempt 3 | 50 ps, off | 103.79 | 2.4 | | 0.002 |

The attempt-2 row is its ring placed in the present VCO. At the macro's step the attempt-3 cell
reads 1.1 % fast against its converged 103.73 MHz. At the corners the same deck at 0.1 ns with
bypass on gave 1,199 ps at ss, 1.62 V, -40 C (first cut 9.2 ps) and 171 ps at ff, 1.98 V, 85 C
(first cut 17.5 ps), with I_osc moving 3.4 % a period at ff (ring-macro-step-corners.md). With
bypass off at 0.1 ns they were 4.5 and 24.3 ps.

Bias nodes, from a scratch AC deck (schematic, the VCO alone at code 32 with the ring clamped, a 1 A
AC current into the node): the low-frequency conductance and the -3 dB pole give the node's
capacitance.

| node | corner | conductance (mS) | capacitance (fF) | pole (MHz) | time constant (ns) |
|---|---|---|---|---|---|
| osc_n | tt, 1.8 V, 27 C | 0.124 | 81 | 246 | 0.65 |
| osc_n | ss, 1.62 V, -40 C | 0.119 | 86 | 221 | 0.72 |
| osc_n | ff, 1.98 V, 85 C | 0.137 | 79 | 277 | 0.58 |
| osc_p | tt, 1.8 V, 27 C | 0.072 | 98 | 116 | 1.37 |
| osc_p | ss, 1.62 V, -40 C | 0.058 | 108 | 86 | 1.86 |
| osc_p | ff, 1.98 V, 85 C | 0.077 | 96 | 128 | 1.25 |
| vcn | tt, 1.8 V, 27 C | 0.014 | 121 | 19 | 8.4 |
| vcn | ss, 1.62 V, -40 C | 0.016 | 131 | 20 | 8.1 |
| vcn | ff, 1.98 V, 85 C | 0.013 | 113 | 19 | 8.5 |
| vcp | tt, 1.8 V, 27 C | 0.011 | 136 | 13 | 12.1 |
| vcp | ss, 1.62 V, -40 C | 0.011 | 145 | 12 | 13.0 |
| vcp | ff, 1.98 V, 85 C | 0.012 | 128 | 15 | 10.8 |

vcn and vcp do not follow the trim, so their time constants add nothing to the loop latency. They
matter at wake, where vcp starts at vdd and its 2.5 uA must pull about 140 fF down by 1.4 V.

The acquisition at tt (`signoff sim` acquire, schematic, cells of commit 80b9131, which differ from
the final ones only in comments):

| rate (ppm) | code | errors | lock (UI) | residual at 160 UI (%) | power (mW) |
|---|---|---|---|---|---|
| -3000 | 26 | 0 | 8 | -0.104 | 0.5577 |
| +3000 | 26 | 0 | 8 | -0.485 | 0.5583 |

The search at the macro's step found code 26 at 99.81 MHz. The acquisition at tt was started once
scratch runs at tt had shown the convergence at 50 ps and the period at the macro's step, before
the ring table and the corner runs. With the ratio out of
its 2 % at every process and the period wandering at the macro's step at ss, 1.62 V, -40 C, the
acquisition at ss_cold and the trim run at ss_hot were not run.
The sleep bench at tt (`signoff sim` sleep, schematic, cells of commit d95ceeb, final but for comments) gave 0.537 uA
against 5 uA. The wake and stability benches were not run on this cell.

## With bypass off

The cell was finished with device bypass off in every run, on the present VCO (commit 72c53b3): the
ring, its bias, the clamps and the clock buffers of commit d95ceeb, with the present V-to-I, DAC and
unit arrays. The clock buffers came along because attempt 3 takes them from cell 2's output, not
from a ramp node. The V-to-I's and the arrays' nets carry no wire loads in these schematic runs (the
cell lost them when the VCO was drawn), where the macro benches in CI simulate them extracted. The
ring carries the drawn first-cut tile's wiring (Magic's extraction of
layout/vco.tcl at commit 782550a, the sum of each net's Cw elements, placed to vss):

| net of attempt 3 | wiring (fF) | taken from |
|---|---|---|
| ramp node ringN | 4.33, 4.43, 5.31, 4.70, 4.22 (N = 0 to 4) | first-cut ringN |
| cell output ringN_out | the same as ringN | first-cut ringN, which joins the same two cells |
| osc_n, osc_p | 60.0, 26.4 | osc_n, osc_p |
| clk, clkb | 2.6, 2.4 | clk, clkb |
| ringN_trip, vcn, vcp | 1, 12, 12 | attempt 3's own estimates (no such nets in the tile) |

With the MIM capacitor at 6.2 fF the ring ran at 80.98 MHz at tt, 1.8 V, 27 C, code 32 (ring bench,
`--point`, schematic, 20 ps cap), too slow for the DAC's +38 % at ss. The MIM capacitor is
therefore 2.6 fF, so that the ramp node keeps the 7.2 fF of capacitor and wiring that attempt 3 was
sized with, as the first cut's tile did when it was drawn (104.08 MHz at the same point).

Ring figures are from the ring bench (benches/ring.py, all the points of `make ring`, one run at a
time), schematic with the wire loads above, cells of commit 72c53b3, code 32, vctrl at vmid, 20 ps
cap with bypass off.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| f at 1.8 V, 27 C (MHz) | 104.08 | 86.06 | 127.05 | about 100 at tt |
| ratio error, worst (%) | +2.17 (1.62 V, 85 C) | -4.85 (1.62 V, -40 C) | -2.09 (1.98 V, 85 C) | within 2 |
| ratio error, span (%) | -2.02 to +2.17 | -4.85 to +2.86 | -2.09 to +1.36 | |
| clk and clkb duty (%) | 48.9 to 50.8 | 48.4 to 51.4 | 48.9 to 51.0 | 50 +- 3 |
| ring and clocks at 1.8 V, 27 C (uA) | 186.8 | 163.9 | 216.6 | |
| f change, 20 ps cap halved (%) | +0.005 | +0.014 | +0.016 | |
| f change, 50 ps cap halved (%) | -0.010 | +0.021 | -0.042 | under 0.1 |

The ring runs over the trim range at ss, 1.62 V, -40 C (I_osc 0.63 to 1.36 of its mid-code value,
61.16 to 94.79 MHz, osc_n at most 0.723 V) and at ff, 1.98 V, 85 C (0.62 to 1.37, 89.66 to
150.43 MHz). The recorded cell, without the tile's wiring, held +2.90 / -4.36 / +2.10 %. At the
code that ss needs the ratio moves further: at code 57 the same bench gave 100.27 MHz at ss, 1.8 V,
27 C and -6.45 % at ss, 1.62 V, -40 C (two `--point` runs, schematic, 20 ps cap), against -4.85 %
at code 32.

The trim bench at ss_hot (`signoff sim signoff/vitaclock.toml trim --corner ss_hot --schematic`,
cells of commit 72c53b3; the run's netlist holds the attempt-3 cell with its wire loads):

| figure | value | row |
|---|---|---|
| code | 57 | |
| residue (%) | +0.315 | met (+-1.5) |
| step move, 50 ps halved (%) | -0.028 | |
| drift at 1.62 V, -40 C (%) | -7.682 | |
| drift at 1.62 V, 85 C (%) | -0.383 | |
| drift at 1.98 V, -40 C (%) | -1.448 | |
| drift at 1.98 V, 85 C (%) | -0.730 | |
| trim_drift (%) | -7.682 | missed (+-5) |

The first cut gives -18.7 % in the same row (CI of commit 877f3fa, extracted).

The acquisition at ss_cold (`signoff sim signoff/vitaclock.toml acquire --corner ss_cold
--schematic`, one run a rate, cells of commit 72c53b3). The search at the macro's step found
code 56 at 100.12 MHz.

| rate (ppm) | errors | lock (UI) | residual at 160 UI (%) | power (mW) |
|---|---|---|---|---|
| -3000 | 12 | 240 | -4.424 | 0.4211 |
| +3000 | 13 | 237 | -7.535 | 0.4200 |

The row asks for 0 errors at both rates. The first cut makes 28 and 25 errors there (CI of commit
877f3fa, extracted).

Seen: with bypass off and the tile's wiring, attempt 3 misses trim_drift at ss_hot (-7.68 %) and
the acquisition at ss_cold (12 and 13 errors).
Cause: the ratio's cold, low-supply term. At ss, 1.62 V, -40 C the ring runs 6.45 % slow at
code 57 and vmid/R_vi adds -0.93 %, so the frequency at first enable is about 7.7 % slow, beyond
the 4.5 % budget and the least proportional step (6.3 %), and the loop does not pull in within the
burst.
Fix: none in this cell. The first-cut ring stays in the macro (cells/vco.spice back at main's cell
in commit 614c922), and the rows stand unmet with these figures. The analysis of the cell that the
ratio needs is in the note "Ring analysis".

## Open items

- With bypass on, the period wandered at the macro's step at ss, 1.62 V, -40 C (1,199 ps) and ff,
  1.98 V, 85 C (171 ps) (ring-macro-step-corners.md). With bypass off, as every transient now runs,
  it held 4.5 and 24.3 ps, and the acquisition at ss_cold missed for the ratio instead (section
  "With bypass off").
- The ratio is out of its 2 %: tt +2.90 %, ss -4.36 %, ff +2.10 %. Two terms remain. At 1.62 V
  the ring is faster hot than cold (3.1 % at tt, 7.9 % at ss). At -40 C and 85 C the ring is slower
  at 1.98 V than at 1.62 V, what is left of the gate-charge term. A larger trip inverter trades the
  first against the second
  (ring-trip-size-tradeoff.md, ring-trip-gate-charge.md). A trip inverter between the two sizes
  (1.8/0.35 and 0.9/0.15 um, 5.2 fF MIM) gave -2.74 % at ss, 1.62 V, -40 C, +4.18 % at 1.62 V, 85 C
  and -3.92 % at 1.98 V, -40 C (benches/ring.py deck, scratch runs, schematic, 20 ps cap), so the
  spread of about 7 % between cold and hot at ss, 1.62 V does not come from the trip inverter's size
  alone. The snap devices' floating enable nodes take charge from the ramp once a threshold is
  passed (ring-snap-half.md), a term of the thresholds that was not separated.
- osc_p settles in 1.25 to 1.86 ns, over the 1 ns aim, as in attempt 2: the PMOS copies' 1 um
  fingers on a diode of under 0.08 mS.
- vcn and vcp start slowly at wake (time constants 8 to 13 ns, and vcp's slew from vdd). The wake
  bench was not run.
- The ring and clocks draw 187.6 uA at tt against the first cut's 154.0 uA.
- The ff point at the trim search's step moved 0.100 %, at the limit, on the recorded cell; with the
  tile's wiring it moves -0.042 %.

## Outcome

The cell holds the ratio no better than attempt 2 at ss and its period wanders at the macro's step
at two corners, so it is not in the macro: the first-cut ring stays, drawn as the ring tile. Its
cells stay reachable on the merged branch (commit d95ceeb). With three recorded attempts, the rows
that the ring's drift sets (trim_drift, and the acquisition and wake at ss_cold) stand as unmet
with their best figures.

Finished with bypass off and the tile's wiring, the cell misses trim_drift at ss_hot (-7.68 %) and
the acquisition at ss_cold (12 and 13 errors), so the first cut stays in the macro.
