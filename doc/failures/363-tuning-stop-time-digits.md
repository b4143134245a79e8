# Segment deck's record ended short of its last window

Bench tuning's segment deck drives one ctrl line through its levels and reads each level's oscillation over a whole number of periods. The stop time was written with 6 significant digits, which ended the record 3 fs before the last window at slow and fast, and the bench stopped with "window outside the record".

Fix: the .tran times are written with 12 significant digits. The settling run's copy of the segment deck rounds the drive's period to 10 fs, on which 16 periods are written exactly.
