# Charge pump: a long down mirror starved the up reference stack

Seen: a W=1 L=8 down mirror (a scratch run of the `make cp_match` deck at ss_cold, 30 samples)
matched well at vctrl 0.55 and 0.8 V (7.1 and 6.2 % for |mean| + 3 sigma) but not at 1.10 V, where
sigma rose to 3.3 % and the total to 11.2 %.

Cause: the mirror's diode voltage is the drain voltage of the icp_ref stack (two 0.5/2 um fingers in
series on the pass gate). At 1.62 V, -40 C and 2.2 uA the diode needs about 1.05 V, which leaves the
stack about 0.5 V, too little for both its devices to stay saturated, so the reference current
follows the stack's own mismatch and its drain voltage.

Fix: W/L of 1/4 instead of 1/8 (W=1.5 L=6), which lowers the diode voltage: 6.35 % at 1.10 V in the
same scratch run.
