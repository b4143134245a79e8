# A fixed alignment offset left cold starts at slow without a value

The model's rows at slow from bench model's measured set (`python3 -m model slow` at commit 31b17bd) gave cold_start_us = inf and 312500 reference cycles out of lock in the rising 1 ms ramp, with lock_range_mhz = 11.31. The sequencer raised the code by a fixed 32 LSB during slot alignment, which is 9 to 10 MHz at slow and so close to the 11.3 MHz lock range that the aligned offset passed it at some references (-11.3 MHz at 316.25 MHz). The oscillator then slipped during alignment, the holds stopped a slot late, and TRACK swung between slots until TRACK_LIMIT, because nothing in TRACK could send it back to alignment.

Fix: the offset is counted in the band's own codes, half of fL_min through fine acquisition's secant gain before the lock edges are known and a quarter of the measured edge span after centring, and TRACK goes back to INJECT when the fast gear runs more than half the edge span from its start. The same command now gives cold_start_us = 15.75 and no cycles out of lock in either ramp at slow.
