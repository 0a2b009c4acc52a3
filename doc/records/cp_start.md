# Pump and V-to-I start

Schematic, `make cp_start` (tools/records.py, start_deck): the VCO at the mid code and the pump
with up and dn high, so both sources feed vctrl, which a bench source holds at 0.444 vdd. iota is
sunk by a 10 uA bench source. rx_on rises through two kit inverters; either the VCO runs from
the start (rx_on alone) or vco_on rises with rx_on (enable from power-down). I_up is the drain
current of the VCO's up stack, I_dn that of the pump's down source, over a transient at a 0.1 ns
step cap. The settling time is measured from rx_on crossing half the supply to the last time
that |I_dn - I_up| exceeds 5 % of I_up; the budget is 50 ns.

| corner | start | I_up at the end uA | I_dn at the end uA | settling ns | I_dn/I_up at 50 ns |
|---|---|---|---|---|---|
| tt | rx_on | 1.771 | 1.774 | 8.0 | 1.003 |
| tt | enable | 1.771 | 1.774 | 114.0 | 0.801 |
| ss_cold | rx_on | 1.437 | 1.436 | 9.4 | 0.999 |
| ss_cold | enable | 1.437 | 1.400 | 373.3 | 0.080 |
| ff_hot | rx_on | 2.192 | 2.200 | 7.4 | 1.008 |
| ff_hot | enable | 2.192 | 2.200 | 100.8 | 1.853 |
| ss_hot | rx_on | 1.395 | 1.395 | 11.3 | 0.981 |
| ss_hot | enable | 1.395 | 1.395 | 152.0 | 0.209 |
| ff_cold | rx_on | 2.259 | 2.266 | 5.7 | 1.002 |
| ff_cold | enable | 2.259 | 2.266 | 91.6 | 1.324 |

## V-to-I start

The same enable decks give I_vi, the current in R_vi. Its settling time is measured from
vco_on crossing half the supply to the last time that I_vi is off its final value (the mean
of the last 10 % of the record) by more than 1 %; the budget is 50 ns.

| corner | I_vi at the end uA | I_vi peak uA | settling ns |
|---|---|---|---|
| tt | 17.600 | 36.082 | 129.5 |
| ss_cold | 14.510 | 28.945 | 143.5 |
| ff_hot | 21.718 | 43.925 | 106.2 |
| ss_hot | 13.663 | 26.391 | 138.9 |
| ff_cold | 23.007 | 48.272 | 93.3 |

Result: pump start NOT MET, V-to-I start NOT MET.
