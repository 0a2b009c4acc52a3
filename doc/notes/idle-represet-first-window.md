# Re-preset record: the first burst's last bits counted as missing

Seen: the one-transient re-preset record gave 16 errors over bits 80 to 130 of the first burst in
both samples, where the idle-walk record's same burst locks (`make idle_represet`, cells of commit
1833de0).
Cause: the record judged the first burst with the recovered clock's edges before the idle began
only, and the retiming chain carries each bit two bits late, so the burst's last bits had no edge
and counted as missing.
Fix: the first burst is judged with the edges up to 16 UI into the idle (TAIL_UI); both samples
then read 0 errors.
