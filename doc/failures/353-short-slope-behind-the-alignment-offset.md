# A slope from two counts set the alignment offset a quarter too small

With the long count in place, the offset was first worked out from the slope of the whole fine acquisition whenever its ends differed by 2 short counts or more. In the model's cold starts with bench model's tt set (the runs of failure note "A 256-cycle fine count pushed the cold start past 20 us") the starts at 307.75 MHz from slots 1, 5, 9 and 13 ended the first alignment one slot late (lead -203 ps) and then failed in CENTRE or ALIGN. The first count there was 2 counts slow, so the slope was 32 codes over 10 long counts, which overstates the MHz per code by 27% because the first count is only known to one count. The offset came out at 20 codes, the net offset at the flop was -4.35 MHz, and at trim 8 the replica's +6.8 ps error cancelled the stationary angle, so the right slot read early and one more hold was issued.

Fix: the acquisition's own slope is used only over 6 short counts or more; below that FINE_GAIN (16 codes a count, within 15% of the slope of the measured bands near code 512 at tt, slow and fast) stands in. No first alignment ends a slot off in the same runs at any corner.
