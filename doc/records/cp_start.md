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
| tt | rx_on | 1.770 | 1.773 | 6.8 | 1.001 |
| tt | enable | 1.770 | 1.773 | 59.6 | 0.900 |
| ss_cold | rx_on | 1.445 | 1.444 | 7.8 | 1.002 |
| ss_cold | enable | 1.445 | 1.431 | 139.6 | 0.176 |
| ff_hot | rx_on | 2.176 | 2.184 | 6.2 | 1.003 |
| ff_hot | enable | 2.176 | 2.184 | 50.9 | 0.934 |
| ss_hot | rx_on | 1.401 | 1.401 | 9.4 | 0.999 |
| ss_hot | enable | 1.401 | 1.401 | 78.0 | 0.675 |
| ff_cold | rx_on | 2.248 | 2.255 | 4.9 | 1.003 |
| ff_cold | enable | 2.248 | 2.255 | 45.8 | 0.989 |

## V-to-I start

The same enable decks give I_vi, the current in R_vi. Its settling time is measured from
vco_on crossing half the supply to the last time that I_vi is off its final value (the mean
of the last 10 % of the record) by more than 1 %; the budget is 50 ns.

| corner | I_vi at the end uA | I_vi peak uA | settling ns |
|---|---|---|---|
| tt | 17.586 | 30.855 | 49.2 |
| ss_cold | 14.585 | 18.271 | 54.5 |
| ff_hot | 21.539 | 40.853 | 50.6 |
| ss_hot | 13.733 | 18.399 | 55.8 |
| ff_cold | 22.838 | 43.508 | 40.7 |

Result: pump start NOT MET, V-to-I start NOT MET.
