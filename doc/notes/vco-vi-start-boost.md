# V-to-I: a slew boost keyed by the fold node doubled I_vi at enable

Seen: in the pump start deck (tools/records.py, start_deck, enable case), a 10:1 boost sink on the
pass gate, switched on when the tail pulled the fold node fb2 down, drove I_vi to twice its final
value (37 uA against 17.6 uA at tt), and I_vi reached 1 % 84 to 105 ns after vco_on at the five
corners. With the boost cut to about 1:1 it took 71 to 76 ns, and 74 to 79 ns with no boost.
Without a pull-down on the boost gate, the boost stayed on for tens of nanoseconds after fb2
recovered.

Cause: fb2 falls only once the pass gate is already low, because the output cascode conducts in
reverse while the pass gate is above fb2, so the boost came late, when the pass device was about
to conduct. I_vi lags the pass gate by a few nanoseconds while the pass drain charges, so it was
also released late. The pass gate spends most of its swing (about 1 V from vdd) before the pass
device conducts at all. A diode discharges its own gate only by its subthreshold current.

Fix: the boost is keyed by a replica of 16 pass-device fingers on the pass gate against a 0.7 uA
sink, so it runs from enable through the dead swing and stops while the pass device still carries
under half of its least I_vi. Its gate has a 2.5 uA pull-down, and the mirror is 4:1 (8:1
overshot to 2.1 times I_vi and settled later). I_vi now reaches 1 % 40.7 to 55.8 ns after vco_on
(doc/records/cp_start.md): within 50 ns at tt and ff_cold, not at ss_cold, ss_hot and ff_hot.
