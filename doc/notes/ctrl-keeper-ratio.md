# ctrl: the counter's keepers held it at 0

Seen: with the clocked-inverter stages and keepers of 0.42/1 um, count0 rose to 0.3 V and no
further, warm was never set and preset stayed high until en fell (ctrl alone at tt, scratch run).

Cause: a clocked inverter pulls its node up through two hvt PMOS of 0.42/0.15 um in series, which
carried less current than the opposing keeper's 0.42/1 um NMOS, so the keeper won.

Fix: keepers of L=4 um and 0.84 um PMOS in the clocked inverters; the reset PMOS and the armed
latch's set NMOS overwrite the same L=4 keepers. The counter then counts 16 falling edges at tt,
ss_cold and ff_hot (doc/records/ctrl_check.md).
