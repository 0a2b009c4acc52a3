# Pump and V-to-I start

`make cp_start` (tools/records.py, start_deck) on the cells and layouts of commit 13e8db7: the VCO (fingers
merged) and the pump extracted by Magic, device bypass off. The VCO runs at the mid code and the
pump has up and dn high, so both sources feed vctrl, which a bench source holds at 0.444 vdd. iota
is sunk by a 10 uA bench source. rx_on rises through two kit inverters; either the VCO runs from
the start (rx_on alone) or vco_on rises with rx_on (enable from power-down). I_up is the current
out of the VCO's icp_up port, I_dn is I_up less the current into the vctrl source, over a
transient at a 0.1 ns step cap. The settling time is measured from rx_on crossing half the supply
to the last time that |I_dn - I_up| exceeds 5 % of I_up; the budget is 50 ns.

| corner | start | I_up at the end uA | I_dn at the end uA | settling ns | I_dn/I_up at 50 ns |
|---|---|---|---|---|---|
| tt | rx_on | 1.846 | 1.867 | 46.5 | 0.963 |
| tt | enable | 1.846 | 1.869 | 149.4 | 0.317 |
| ss_cold | rx_on | 1.360 | 1.304 | 267.5 | 0.880 |
| ss_cold | enable | 1.368 | 1.258 | not settled | 1.316 |
| ff_hot | rx_on | 2.237 | 2.248 | 48.3 | 0.958 |
| ff_hot | enable | 2.224 | 2.243 | 121.1 | 1.122 |
| ss_hot | rx_on | 1.330 | 1.329 | 64.6 | 0.981 |
| ss_hot | enable | 1.315 | 1.314 | 189.9 | 0.347 |
| ff_cold | rx_on | 2.288 | 2.296 | 41.7 | 0.969 |
| ff_cold | enable | 2.285 | 2.295 | 112.8 | 0.950 |

## V-to-I start

The same enable decks give I_vi as the voltage on R_vi's top (the V-to-I loop's port, which
R_vi, a linear resistor, turns into I_vi). Its settling time is measured from vco_on crossing
half the supply to the last time that it is off its final value (the mean of the last 10 %
of the record) by more than 1 %; the budget is 50 ns. The end value against vctrl shows that
the loop settles where I_vi = vctrl/R_vi.

| corner | R_vi top over vctrl at the end | peak over end value | settling ns |
|---|---|---|---|
| tt | 1.0000 | 2.102 | 153.5 |
| ss_cold | 0.9972 | 2.043 | 154.9 |
| ff_hot | 1.0043 | 2.073 | 122.9 |
| ss_hot | 0.9983 | 2.046 | 187.7 |
| ff_cold | 1.0005 | 2.130 | 110.8 |

Result: pump start NOT MET, V-to-I start NOT MET.
