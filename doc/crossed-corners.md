# Crossed corners

The benches run once at four corners that the locked table does not hold: the slow process cold at
low supply with high passives (ss_cold, the locked corner, for reference), the fast process hot at
low supply (ff_hot_low_vdd), and the passives' corner against the transistors' (ss_cold_rc_low,
ff_hot_rc_high). Each figure is one nominal run, schematic, acquire at +3000 ppm. The runs are those
of `make crossed` on the cells of commit 6103e6f (the cells of the CI run of 71a1a98), and the table
was written by tools/crossed.py from their logs. The target's own table step failed on its first
run, because it looked for the command benches' figures in run.log, and the runs were not repeated.
The trim bench at ss_cold and ff_hot_low_vdd, whose process and passives are those of ss_hot and
ff_hot, gave the codes and residues of those corners in CI.

| bench | figure | ss_cold | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| stability | pm_deg | 71.0603 | 64.3373 | 77.6418 | 64.0402 |
| stability | ugf_mhz | 4.56766 | 15.6227 | 4.29889 | 18.0816 |
| sleep | idd_ua | 0.04266 | 0.270294 | 0.0426614 | 0.487825 |
| offset | data_mv | 0.019069 | 0.00742899 | 12.0132 | 0.00498413 |
| offset | edge_mv | -0.0131659 | -0.0168002 | 0.0004453 | -0.00855025 |
| trim | code | 59 | 12 | 9 | 59 |
| trim | residue_pct | -0.137 | 0.323 | -0.475 | -0.059 |
| trim | drift_pct | -17.464 | -9.919 | -16.591 | -7.972 |
| acquire | code | 60 | 12 | 10 | 60 |
| acquire | errors | 27 | 0 | 32 | 0 |
| acquire | lock_ui | 238 | 15 | 238 | 16 |
| acquire | residual_pct | -18.213 | -0.85 | -16.066 | -0.256 |

What fails there:
- The acquisition at ss_cold_rc_low misses (32 errors, residual -16.1 %) as it does at ss_cold: the
  first-cut ring's drift at -40 C and 1.62 V (pending trim_drift and acquire). At the fast process
  with high passives and hot at low supply it locks at 15 to 16 UI.
- The data sampler through the receiver showed 12.0 mV of offset with no mismatch at ss_cold_rc_low.
  It came from the offset deck, not the circuit: at the simulator's own step of up to 1 ns the
  sampler made single wrong decisions on 24 mV of input. With the step capped at 0.2 ns the deck
  gives -0.011 mV there and within 0.02 mV at the other three corners (`signoff sim` of the offset
  deck of commit 2d0c49c at the four corners, doc/notes/offset-deck-step.md); the table above keeps
  the figures of the first run.
- The V-to-I's unity-gain frequency falls to 4.3 MHz at ss_cold_rc_low (pending vi_bandwidth).
