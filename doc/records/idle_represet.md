# Re-preset by rst_n after a long enabled idle

Written by `make idle_represet` (benches/idle_represet.py) from the cells of commit 9d383ee; schematic, tt, 1.8 V, 27 C, at the macro's step setting (0.1 ns cap, device bypass on). Each sample searches its own trim code and, in one transient, locks from the field condition on a burst of 100 preamble bits and 2 8b/10b bytes (errors over bits 80 to 130), idles at 0 V differential with en high for 3.0 us, and takes a second burst (160 preamble bits, 10 bytes) with rst_n pulsed low for 20 ns as it begins. Its errors are counted over bits 160 to 240 as the acquire bench counts them, and lock is the first bit from which every bit to 240 is right. The mismatch sample uses the kit's mismatch section with `.option seed`.

| sample | code | first burst errors | C_lf at idle start (V) | C_lf at second burst (V) | errors after the pulse | lock (UI) | minutes (one core) |
|---|---|---|---|---|---|---|---|
| nominal | 35 | 0 | 0.7945 | 0.7929 | 0 | 0 | 37.4 |
| seed10 | 33 | 0 | 0.8044 | 0.8017 | 0 | 0 | 37.1 |

Result: met (0 errors after the pulse asked).
