# Trim bench: past its 30-minute limit with ctrl in the search deck

Seen: in the CI run of commit 71a1a98 the trim bench did not finish within its 30 minutes at tt
and ff_hot, and at ss_hot it took 30 minutes (search 20, the four ends of the range 10), where the
same bench on the first-cut cells took 5 to 7 minutes.
Cause: the search deck (the VCO alone, tools/macro.py) took the trim code through a copy of ctrl
for its thermometer decode. ctrl's kit cells are static in test mode but are evaluated at every
time point of the 50 ps, bypass-off transients, and the machine carried ten simulations on eight
cores.
Fix: the deck drives bin0, bin1 and seg1 to seg15 from bench buffers as the decode would
(macro.dac_switches, with tests), and the trim bench's limit is 60 minutes. The whole macro still
takes the code through ctrl in the test-pin check, acquire and wake. With the change the three
searches finished in under 5 minutes side by side, and the codes and figures were those of the CI
run at ss_hot (code 59, residue -0.137 %) and of the acquisition at tt (code 33, lock at 15 UI)
(`signoff sim` trim and acquire of commit c480126).
