# V-to-I: the OTA's tail runs out of headroom at ss_cold and vctrl 1.10 V

Seen: after the tail went from 2.5 to 10 uA, the stability deck at ss_cold (1.62 V, -40 C) gave a
unity-gain frequency of 2.4 MHz at vctrl 1.10 V, against 24 MHz at 0.55 V. The first cut's deck,
run in a scratch folder with the same ss_cold models, gave 5.4 MHz at the same point.

Cause: the tail's drain sits at vctrl plus the pair's source-gate voltage, which at 1.10 V and
-40 C leaves the tail little of the 1.62 V supply, so it leaves saturation and Gm falls. The larger
tail current raised the pair's source-gate voltage.

Fix: a wider input pair (W=4, L=0.5) lowers that voltage: 4.6 MHz at ss_cold and 1.10 V, 71.1
degrees. It stays under the first cut there. Near vmid at ss_cold (0.72 V) the loop is not short of
headroom; the corner of 1.62 V, -40 C and vctrl 1.10 V remains open.

Later: the OTA's input is a native NMOS pair in a folded cascode, which needs no headroom above
vctrl (doc/notes/vco-ota-native-loads.md). At ss_cold and vctrl 1.10 V the loop now crosses unity
at 146 MHz with 71.2 degrees (`signoff sim signoff/vitaclock.toml stability --corner ss_cold`,
schematic).
