# VCO layout: first ring tile, stage input and output on neighbouring tracks

Seen: the first ring tile (stage cells of one row of four-finger starves at a 6.4 um pitch, in the
order 0 4 1 3 2, each ring net grown to the longest) put 5.2 to 6.5 fF of wiring on each ring node
in a scratch `signoff run --only drc,lvs,pex` of a configuration of kind analog. Of that, 1.1 to
1.3 fF lay between a stage's input and its output (ring4 to ring0, ring1 to ring2), which a stage
sees twice over as it switches.

Cause: the three met2 tracks carried ring0 and ring1 on one height and ring4 and ring2 on the next,
so two nets that are one stage's input and output ran side by side for 9 to 12 um. The tracks were
long (two cell pitches of 6.4 um) because the four-finger starves set the pitch, and the drain column
stood 0.36 um from the gate column over its whole height.

Fix: no two nets that are a stage's input and output share neighbouring heights where they overlap
(ring3 alone on the middle track); the starves are drawn as two stacked devices of two fingers, so a
cell is 4 um wide; the drain column stands 0.85 um from the gate column. The node wiring fell to 4.2
to 4.7 fF (ring2 5.3 fF with its run to the buffer) and the input-to-output share to 0.45 to 0.63 fF.
