# ctrl in hand-written static CMOS

ctrl was built of kit cells (five flops, two delay gates and fifteen decode gates, 434 MOS), and in
a whole-macro transient every MOS costs its evaluation at each time point whether it switches or
not (vitaclock design review, E4). The cell is now hand-written static CMOS of 222 MOS with the
same subcircuit, ports and function (commit c19bade); the macro holds 618 MOS in place of 830.

| part | MOS | circuit |
|---|---|---|
| mode decode | 14 | NOR, NAND and inverters for hold, holdb, rx_on and rx_onb |
| clamp and bias sequencing | 16 | run_dly from a delay inverter (L=12 NMOS, L=0.8 PMOS) and a restoring inverter; vco_on and clamp from a NOR and a NAND of run and run_dly |
| preset | 12 | first = rx_on and not warm; preset = test or first, from a NAND of testb and firstb |
| counter clock | 6 | count_clk = not (clk and first), and its inverse |
| preset counter | 68 | four ripple stages of clocked-inverter latches with L=4 keepers, masters held high while first is low |
| warm | 20 | an armed latch (count3 has been high) and a warm latch set as count3 falls with first high, cleared by rst_n low or test high |
| trim decode | 86 | bin0, bin1 and seg8 buffered; an inverted thermometer of trim[4:2] (30 MOS) combined with trim5 in NAND and NOR gates that share their trim5b device |

Every PMOS is hvt, as in the kit's cells. `make ctrl_check` records the function at tt, ss_cold
and ff_hot (doc/records/ctrl_check.md, cells of c19bade, ctrl alone with copies of its loads): all
64 trim codes decode right; the preset window is 16 clk falling edges after an enable with warm 0,
after an rst_n pulse with en high and after test mode, and there is none after an enable with
warm 1, also after 100 us of power-down; the clamp lifts 1.35 to 2.46 ns after vco_on rises and is
on 0.88 to 3.62 ns before vco_on falls (90 % crossings); the slowest output edge is preset's, 0.68
to 1.15 ns; ctrl draws 0.55 to 2.09 nA in power-down.

Two behaviours differ from the kit-cell ctrl, which the same bench ran at tt as a scratch run. Its
counter clock, (not clk) and first, rose with first when clk was low, so its window after the rst_n
pulse was 15 falling edges; count_clk, not (clk and first), cannot rise with first, and the window
there is 16. Every other check met on the kit-cell ctrl, with clamp margins of 0.53 to
0.56 ns and a slowest edge of 1.37 ns (preset). And warm is now a latch set as count3 falls, on the
16th clk fall, where the kit cells' flop sampled a count of 15 on that edge: with rst_n held low in
FIRST through the 16th fall, warm is set as rst_n rises while count3 is low (or at its next fall),
not at the next count of 15. A 20 ns pulse of rst_n, as the benches use, sees no difference.

## Cost

A 0.3 us whole-macro transient at tt was timed as one ngspice process a run (KLU, device bypass
off, 0.1 ns cap), the deck as tools/macro.py's field_deck writes it (C_lf at 0 V, rst_n low until
20 ns, en and a +3000 ppm burst at 60 ns, trim code 32) with the drawn VCO (fingers merged) and pump
extracted as `signoff sim` gives them, the kit-cell and the new ctrl in turn after one warm-up run
each, in scratch decks outside the repository. The machine is shared and the medians moved from
session to session:

| session | ctrl | pairs | CPU s, new | CPU s, kit cells | new over kit cells, median (range) |
|---|---|---|---|---|---|
| 1 | 18975d4 (220 MOS) | 3 | 57.8 | 102.7 | 0.62 (0.56 to 0.69) |
| 2 | c19bade | 3 | 70.6 | 91.1 | 0.80 (0.70 to 0.86) |
| 3 | c19bade | 5 | 82.0 | 108.6 | 0.76 (0.69 to 0.83) |

ngspice's own accounting of one run of each deck (`rusage all`, the two run side by side) gives the
load-independent part: the same work (14,551 and 14,511 transient iterations, 3,365 and 3,340
accepted time points) and matrix load times of 59.1 and 83.9 s, 4.06 against 5.78 ms an iteration
(0.70). With ctrl's outputs held by ideal sources the review measured 47 s against 120 s (E4),
which also cut the iterations by 29 %; the new cell does not.

`signoff sim` at the cells of c19bade, extracted VCO and pump, one run at a time with other work on
the machine:

| run | figures | minutes |
|---|---|---|
| acquire, tt, -3000 ppm | 0 errors, lock at 12 UI, code 32, 0.510 mW | 14.3 |
| acquire, tt, +3000 ppm | 0 errors, lock at 12 UI, code 32, 0.511 mW | 15.4 |
| sleep, ff_hot | idd_ua 1.591 (five phases 1.548 to 1.591) | 7.6 |
| sleep, ff_hot, kit-cell ctrl (commit 73933c8) | idd_ua 1.568 (five phases 1.566 to 1.568) | 12.0 |

The acquire figures before the change were 0 errors, lock at 11 UI and 0.513 mW (CI of 877f3fa,
device bypass on), at about 20 minutes a run. The same runs at the cells of 18975d4 gave 0 errors,
lock at 10 and 12 UI, 0.510 and 0.511 mW, in 15.0 and 14.7 minutes.

## Failures on the way

Each has its own note in doc/notes/: "ctrl: the pass-gate counter counted both clock edges",
"ctrl: the counter's keepers held it at 0", "ctrl: standard-vt PMOS drew 0.48 uA in power-down" and
"ctrl: the sleep current rose after a preset window".
A delay inverter driving the NOR and NAND directly gave vco_onb edges of 1.5 ns at ss_cold; a
restoring inverter after it cut the clamp's lead to 0.42 ns at tt until the delay devices were set
to L=12 (NMOS) and L=0.8 (PMOS).
