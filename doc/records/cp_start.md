# Pump start

Schematic, `make cp_start` (tools/records.py, start_deck): the VCO at the mid code and the pump
with up and dn high, so both sources feed vctrl, which a bench source holds at 0.444 vdd. iota is
sunk by a 10 uA bench source. rx_on rises through two kit inverters; either the VCO runs from
the start (rx_on alone) or vco_on rises with rx_on (enable from power-down). I_up is the drain
current of the VCO's up stack, I_dn that of the pump's down source, over a transient at a 0.1 ns
step cap. The settling time is measured from rx_on crossing half the supply to the last time
that |I_dn - I_up| exceeds 5 % of I_up; the budget is 50 ns.

| corner | start | I_up at the end uA | I_dn at the end uA | settling ns | I_dn/I_up at 50 ns |
|---|---|---|---|---|---|
| tt | rx_on | 1.765 | 1.768 | 7.9 | 1.003 |
| tt | enable | 1.765 | 1.768 | 176.2 | I_up under 1 % |
| ss_cold | rx_on | 1.445 | 1.443 | 9.4 | 1.012 |
| ss_cold | enable | 1.445 | 1.465 | 260.0 | I_up under 1 % |
| ff_hot | rx_on | 2.163 | 2.171 | 7.4 | 1.005 |
| ff_hot | enable | 2.163 | 2.171 | 159.1 | I_up under 1 % |
| ss_hot | rx_on | 1.406 | 1.405 | 10.9 | 1.003 |
| ss_hot | enable | 1.406 | 1.405 | 183.3 | I_up under 1 % |
| ff_cold | rx_on | 2.232 | 2.239 | 5.8 | 1.003 |
| ff_cold | enable | 2.232 | 2.239 | 173.2 | I_up under 1 % |

Result: NOT MET.
