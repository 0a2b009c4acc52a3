# V-to-I: pass cascode in triode at ss_hot

Seen: at ss_hot with vctrl at 1.10 V the pass cascode (xpcas) had 0.18 V across it against a
saturation voltage of 0.20 V (gds 56 uS against gm 165 uS), and this case gave the least phase
margin of the ten, 32.7 deg (macro stability deck, schematic with the drawn loads).

Cause: the cascode's gate (gcas) sits a diode's Vsg under vdd (0.91 V at ss_hot) and the pass drain
one cascode Vsg above gcas, so the pass device kept 0.35 V of the 0.52 V between vdd and vctrl and
left the cascode too little.

Fix: the bias diode xpcb from 1.68 to 4.2 um (two fingers), and the cascode 24/0.35 um in place of
16/0.5 um. At ss_hot and 1.10 V the cascode now has 0.19 V against a saturation voltage of 0.15 V
(gds 53 uS against gm 217 uS, scratch operating point, schematic), and the deck gives 74.1 deg.
