# Ring analysis: why the first-cut stage does not hold f*vdd/I_osc

## The stage

Each of the five first-cut stages is a starved inverter: a PMOS and an NMOS switch (L = 0.15 um)
between two starve copies of the reference diodes, driving the next stage's switch gates, a 3 fF
MIM capacitor and 4.2 to 5.3 fF of drawn wiring. The node's ramp is as slow as the stage's input
ramp, about 1 ns from 0.3 to 1.2 V. A stage's output starts to move only once its input has gone
about 1 V from the rail it left, because the incoming switch must carry I_osc in series with its
starve copy before the node turns. Each half period therefore holds the input's travel from each
rail to the level at which the output starts to move.

If a cell trips at one level in both directions, the two travels add up to vdd wherever that level
lies, and with equal charge and discharge currents the period follows C*vdd/I_osc, plus a fixed
delay a transition. In the first-cut stage the level for a rising input lies above the level for a falling
one. The travels then add up to vdd plus that overlap, and the overlap follows the switches'
thresholds and the overdrive they need, not vdd.

## Decomposition of the ratio error

The figures below are from the vitaclock design review, finding E1 (scratch runs of the ring
bench's circuit on the first-cut stage, schematic, 20 ps cap, bypass off). The ratio error is
f*vdd/I_osc against the same process at 1.8 V and 27 C. The ring ratio table gave -14.30 % at ss,
1.62 V, -40 C on the cells of commit 4699fec (schematic with the estimated wire loads of that time)
and gives -14.29 % on the cells of commit 614c922 with the drawn tile's extracted wire loads.

| term | ss, 1.8 V, 27 C | ss, 1.62 V, -40 C | share of the -14.3 % |
|---|---|---|---|
| trip-level overlap (rising input's level less the falling input's) | 0.30 V | 0.47 V | about 14 points |
| starve copies' current against I_osc | | NMOS 2.6 % low, PMOS 5.5 % low | a further 4 points |
| node capacitance | | moves under 2 % | |

The overlap carries nearly all of the cold, low-supply error. The copies carry less than I_osc
because their drains sit away from the reference diode's drain while a node ramps, and their output
conductance then takes the difference.

The hot, high-supply corner pulls the other way (-5.9 % at tt and -8.1 % at ff, 1.98 V, 85 C in
the review's runs, -5.86 and -8.04 % in the ring ratio table with the drawn tile's wiring). That loss sits on the falling output edges, each 140 to 180 ps longer while the
rises hardly move. When the input rises and the NMOS switch turns on, the PMOS switch still
conducts, so the node's discharge first has to overcome the PMOS copy's current and the output
starts to fall late. A higher PMOS threshold (back bias, scratch) recovers about one point per
0.4 V of threshold. Leakage, the clock buffer and the copies' output conductance do not move it.

Because the two corners pull in opposite directions, a compensation through vmid (a fraction of vdd
plus a replica of the stage's switch-and-starve stacks), fitted on the same points, still leaves
10.5 % for one setting across tt, ss and ff, and 6 to 8 % even when fitted per process.

## Scratch variants

From the same review runs (schematic, 20 ps cap, bypass off). The review gives two figures a process
for the lvt variant and does not name the ends of supply and temperature that they belong to.

| variant | ss (%) | tt (%) | ff (%) |
|---|---|---|---|
| larger MIM capacitor, three times the stage current | -18.5 at 1.62 V, -40 C | | |
| the same with lvt switches | -4.5 / +1.6 | +0.5 / -3.9 | +4.0 / -4.9 |
| lvt switches made wider or narrower | +8 to +11 and -9 to -10 | | |

A MIM-dominated node with more current makes the overlap term worse, because the same switches then
carry more current and need more overdrive. The lvt result is a balance of the overlap against the
lvt gates' non-linear capacitance on the node, not a removal of either term, so any change of the
switch size breaks it.

## Reproduced on the drawn first cut

Two of the review's findings were run again on the present cell, in scratch decks of the ring
bench's circuit (the VCO alone at code 32, vctrl at vmid, 20 ps cap, bypass off) with the ring nodes
saved: main's cells/vco.spice (the cells of commit 614c922) with the extracted wire loads of the
ring nodes that `make ring` adds, so the circuit of the ring table. A level is the stage input's
voltage at the moment its output has left its rail by 50 mV or 100 mV, averaged over every stage and
transition in 200 ns. The review does not restate how its levels were taken, so its 0.30 and
0.47 V are not expected to match these.

| point | rising-input level, 50 mV (V) | falling-input level, 50 mV (V) | overlap, 50 mV (V) | overlap, 100 mV (V) |
|---|---|---|---|---|
| ss, 1.8 V, 27 C | 0.892 | 0.896 | -0.003 | 0.148 |
| ss, 1.62 V, -40 C | 0.893 | 0.626 | 0.267 | 0.378 |

The rising input's level stays near 0.9 V while the falling input's level moves away from vdd as
vdd falls and the thresholds rise, so the overlap grows by 0.23 to 0.27 V. To first order each node
travels vdd plus the overlap in a period, so f*vdd/I_osc goes as vdd/(vdd + overlap). That gives
-14.3 % with the 50 mV levels and -12.3 % with the 100 mV levels, against -14.29 % in the ring
table, which bears out that the overlap carries nearly all of the cold, low-supply error.

The hot, high-supply term, from the mean stage delay (input at vdd/2 to output at vdd/2):

| point | rising output (ps) | falling output (ps) | vdd/I_osc against tt, 1.8 V, 27 C |
|---|---|---|---|
| tt, 1.8 V, 27 C | 1068.9 | 1006.4 | 1 |
| tt, 1.98 V, 85 C | 1048.9 | 1162.3 | 1.002 |

With vdd/I_osc nearly unchanged, each fall takes 156 ps longer and each rise 20 ps less, as the
review found (140 to 180 ps a fall). The starve copies' current, the scratch variants and the
effect of the PMOS threshold were not run again.

## What the delay cell must do

- Trip at one level in both directions, so that the two travels of a node add up to vdd.
- Hand a sharp edge to the next cell, so that the next cell's start does not follow its own
  thresholds, and keep the fixed delay after the trip within 20 ps of spread a transition.
- Have no interval in which both of a node's current paths conduct, which is the hot, high-supply
  term.
- Copy I_osc at the reference's drain voltage (a cascoded reference and cascoded copies, or the
  reference's drain held where the copies' drains sit while the node ramps).
- Keep its bias nodes light and their feeds independent of the trim, so that the bias adds little
  to the loop latency and does not wander from period to period.

The ramp cells of attempts 1 to 3 were built to these points (the notes "Ring delay cell, attempt 2"
and "Ring delay cell, attempt 3"). None of them has yet held the ratio within 2 % at every process.
