# Records: the ring bench's kit buffer, and an extraction of each run's own

Seen: `make ring` failed at its first point ("unknown subckt: xbuf_hi ... sky130_fd_sc_hd__buf_1")
since commit 2c5be2b moved the bench pins from the kit's buf_2 to buf_1: benches/ring.py still
copied buf_2 into its run folder, while the pin drivers it takes from tools/macro.py name buf_1.
No record was made in that time (doc/ring-ratio.md then held the cells of commit 614c922).
Also: every record that simulates the drawn blocks (cp_start, idle_walk, step_convergence,
acquire_mismatch) and `make ring` extracted them into the one folder build/extracted/ and read the
netlist back from there, and `signoff extract` empties its log folder build/signoff/vco/ first, so
two records started together could read each other's extraction or fail in the emptied folder,
and `make ring` read whatever extraction the last `make layout` had left.
Cause: the buffer's name written in two places; a shared build folder for a per-run product.
Fix: the ring bench copies its buffer with the macro bench's own kit-cell copier (macro.kit_cells),
so the name is written once; tools/records.py's drawn_netlist extracts into the run's own folder
(`signoff extract --out`, `--to`), and `make ring` and `make layout` extract into folders of their
own. The whole `make ring` ran after the fix and remade doc/ring-ratio.md on the present cells:
96.41 MHz at tt, 1.8 V, 27 C against 96.39 MHz before, worst ratio errors -9.09, -14.34 and
-8.05 % against -9.05, -14.29 and -8.04 % (R_x and C_x were retuned in between).
