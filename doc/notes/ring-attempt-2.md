# Ring delay cell, attempt 2

## Design

Each of the five cells charges and discharges its ramp node (ringN, 4.4 fF MIM with about 11 fF of
device load) with 1.25 I_osc from starve copies of L = 0.5 um, each under a cascode. The ramp
switches (xpcharge, xndischarge) sit between the cascode and the ramp node and are driven by the
previous cell's output. A trip inverter of lvt devices senses the ramp, an output inverter drives
the next cell, and output-driven snap followers, enabled only in the ramp's own direction, finish
the ramp past the trip. There is no dump path: the cascode keeps an idle copy's drain near its
working point, which saves the ten always-on copies of the steered cell (ring-steering-current.md).

The reference diodes (xnref, lvt; xpref) sit under wide-swing cascodes of the same kind as the
copies, so their drain voltages match the copies' at rest. The cascode gates come from two diodes:
vcp's is fed I_osc/4 by a copy on osc_n and vcn's I_osc/2 by a mirror of vcp's, so that the bias
starts from the DAC's current alone (ring-bias-start.md). These nodes hold 50 fF of MIM each, and
xnoffvcn and xpoffvcp take them to the rails in power-down.

The cell is in cells/vco.spice at commit 355ed23. It missed the acquisition at tt, so the
first-cut ring is back in the VCO (ring-attempt-2-acquisition.md).

## Results

Ring figures are from `make ring` (benches/ring.py; its table is doc/ring-ratio.md at commit
95cede6), schematic, VCO alone at code 32 with vctrl at vmid, 20 ps cap with bypass off, on the
cells of commit b197a51, which differ from the final cell only in feeding vcn from a copy on osc_p.
The final cell ran at 98.76 MHz at tt, 1.8 V, 27 C with a 50 ps cap (100.28 MHz on commit b197a51).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| f at 1.8 V, 27 C (MHz) | 99.86 | 80.50 | 128.37 | about 100 at tt |
| ratio error, worst (%) | -2.02 (1.62 V, 85 C) | -3.08 (1.62 V, -40 C) | -2.32 (1.62 V, 85 C) | within 2 |
| ratio error, span (%) | -2.02 to +0.22 | -3.08 to -0.48 | -2.32 to +0.46 | |
| clk and clkb duty (%) | 48.6 to 51.2 | 48.0 to 51.8 | 49.0 to 50.9 | 50 +- 3 |
| ring and clocks at 1.8 V, 27 C (uA) | 161.5 | 126.1 | 213.8 | about 100 at tt |
| f change, 50 ps cap halved (%) | +0.390 | +0.223 | +0.290 | under 0.1 |
| f change, 20 ps cap halved (%) | +0.014 | +0.020 | +0.020 | |

The first-cut ring, on the same bench, moved -9.00, -14.31 and -8.76 %. The ring runs over the
trim range at ss, 1.62 V, -40 C (I_osc 0.63 to 1.36 of its mid-code value, 49.0 to 101.2 MHz,
osc_n at most 0.72 V) and at ff, 1.98 V, 85 C (0.62 to 1.37, 75.7 to 176.9 MHz).

Bias nodes, from a scratch AC deck (schematic, the VCO alone at code 32 with the ring clamped, a
1 A AC current into the node): the low-frequency conductance and the -3 dB pole give the node's
capacitance.

| node | corner | conductance (mS) | capacitance (fF) | pole (MHz) | time constant (ns) |
|---|---|---|---|---|---|
| osc_n | tt, 1.8 V, 27 C | 0.133 | 77 | 274 | 0.58 |
| osc_n | ss, 1.62 V, -40 C | 0.127 | 82 | 245 | 0.65 |
| osc_n | ff, 1.98 V, 85 C | 0.146 | 83 | 279 | 0.57 |
| osc_p | tt, 1.8 V, 27 C | 0.076 | 103 | 118 | 1.35 |
| osc_p | ss, 1.62 V, -40 C | 0.054 | 120 | 72 | 2.20 |
| osc_p | ff, 1.98 V, 85 C | 0.090 | 99 | 145 | 1.10 |

These were taken on commit b197a51, where osc_p still carried the vcn feed (two 1 um fingers).
The diodes' gm from the same operating points is 0.122 to 0.142 mS for xnref and 0.069 to
0.100 mS for xpref. The cascodes' sources (nref_d, pref_d and each copy's drain) are a few
femtofarads on a cascode's gm of about 0.1 mS, tens of picoseconds. The steered cell of the first
attempt had about 1.1 pF on 0.3 mS on each of osc_n and osc_p.

The acquisition at tt (`signoff sim` acquire, schematic, commit 355ed23):

| rate (ppm) | code | errors | lock (UI) | residual at 160 UI (%) | power (mW) |
|---|---|---|---|---|---|
| -3000 | 27 | 1 | 176 | +0.433 | 0.519 |
| +3000 | 27 | 0 | 158 | -0.508 | 0.521 |

The row asks for 0 errors, and the first-cut ring locks at 15 to 23 UI. The acquisition at ss_cold,
the trim run at ss_hot, and the sleep and wake benches were not run on this cell.

## Open items

- The acquisition at tt locks late and makes an error at -3000 ppm (ring-attempt-2-acquisition.md).
- The ratio is out of its 2 % at the 1.62 V corners (tt -2.02 %, ss -3.08 %, ff -2.32 %). The cell
  keeps a fixed delay of trip, output inverter and switch, and the trip inverter's size trades the
  supply term against the temperature term (ring-trip-size-tradeoff.md, ring-trip-driven-snap.md).
- osc_p settles in 1.1 to 2.2 ns, over the 1 ns aim: the PMOS copies' 1 um fingers put about
  70 fF on a diode of under 0.1 mS. Narrower PMOS fingers or fewer copies on osc_p are the next step.
- The frequency moves 0.22 to 0.39 % when the 50 ps cap is halved (ring-step-convergence.md), so
  the trim search at its present step is not converged with this cell.
- The ring and clocks draw 161.5 uA at tt, most of it the trip inverters' crowbar on the slow ramp.
- vmid/R_vi is unchanged (-0.97 to -1.14 % at the 1.62 V corners).
