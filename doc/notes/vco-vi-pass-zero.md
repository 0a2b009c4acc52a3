# V-to-I: the pass device's own phase lag held the loop under 50 MHz

Seen: with the OTA's transconductance raised about threefold (native input pair, folded cascode),
the stability deck gave a unity-gain frequency of 42 to 132 MHz and a phase margin of 11 to 60
degrees over the corners and both ends of the control range. With the loop opened at the pass
gate, the pass stage alone (pass device, cascode, R_vi) lagged 22 to 52 degrees at 50 MHz while its
gain stayed flat up to 200 MHz.

Cause: the pass device (W=67, L=2) has a drain-gate transcapacitance of about 200 fF, so its drain
current carries a right-half-plane zero at gm/Cdg, 130 MHz at vctrl 0.55 V and up to 300 MHz at
1.10 V. The cascode's source pole and the feedback node (13 fF on R_vi's 45.4 kOhm, 270 MHz) add
the rest. The zero sits in the forward path of every signal downstream of the pass gate, so no
change to the OTA's input or to the feedback node removes it.

Fix: a series res_high_po and MIM capacitor (13 kOhm, 200 fF) from the OTA's output mirror node to
the pass drain. That node carries the pass gate's current scaled by 1/(2 gm), which is s*C_pg*v_pg
above the dominant pole, so the network injects the opposite of the s*Cdg*v_pg term into the pass
drain. The capacitor keeps it out of the dc path. The stability deck then gives 67.5 to 89.1
degrees and 53.9 to 159 MHz at the five corners (`signoff sim signoff/vitaclock.toml stability`,
schematic).
