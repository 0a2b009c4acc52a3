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
| tt | rx_on | 1.766 | 1.769 | 8.3 | 1.004 |
| tt | enable | 1.766 | 1.769 | 176.6 | I_up under 1 % |
| ss_cold | rx_on | 1.446 | 1.443 | 10.4 | 1.015 |
| ss_cold | enable | 1.446 | 1.466 | 260.3 | I_up under 1 % |
| ff_hot | rx_on | 2.164 | 2.172 | 7.8 | 1.006 |
| ff_hot | enable | 2.164 | 2.172 | 160.0 | I_up under 1 % |
| ss_hot | rx_on | 1.407 | 1.407 | 11.5 | 1.005 |
| ss_hot | enable | 1.407 | 1.407 | 184.7 | I_up under 1 % |
| ff_cold | rx_on | 2.233 | 2.240 | 6.0 | 1.004 |
| ff_cold | enable | 2.233 | 2.240 | 173.2 | I_up under 1 % |

Result: NOT MET.
