# Pump start on the extracted blocks

Seen: with the VCO and the pump simulated from their extraction and the currents taken at the
blocks' ports (`make cp_start`, bypass off), the net current into vctrl after rx_on stays beyond
5 % of I_up for 41.7 to 64.6 ns at tt, ff_cold, ff_hot and ss_hot and for 267.5 ns at ss_cold,
with the VCO already running. The schematic record, which compared the drain currents of the up
stack and the down source, gave 5.7 to 11.3 ns.

Cause: while rx_on is low the up enable switch is open and the up path (icp_up, the stack's middle
node and the switch's source) sits at vdd. When rx_on rises these nodes discharge into vctrl, a
17 uA spike at ss_cold, and the step couples through the up stack onto the pass gate, which the
V-to-I then restores over about 150 ns at ss_cold. The net current into vctrl carries both, and
the device currents of the schematic record carried neither. At ss_cold it wanders by +-10 % of
I_up for 200 ns (+0.21 uA at 40 ns, -0.08 uA at 250 ns, with I_up at 1.5 uA).

Fix: none yet. A precharge of the up path to its working voltage while rx_on is low, and a start
of the V-to-I within its 50 ns, are the candidates; both stand in the pending
list (cp_start_enable, vi_start).
