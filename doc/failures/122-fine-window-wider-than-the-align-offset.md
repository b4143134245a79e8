# Fine acquisition leaves more offset than the alignment offset covers

FINE first stopped at |count - 1024| <= 2, which with the count's own quantisation leaves up to about 14 MHz at the output. ALIGN then moves the code by ALIGN_OFFSET (32 LSB, about 9.4 MHz at tt) so that the right slot reads late. Where the residual was on the fast side and larger than the offset, the right slot still read early, and ALIGN stopped one slot late (200 ps). The tracking loop then had no zero and walked the code until TRACK timed out. In the model at tt with centring off this ended 24 of 416 cold starts in CAL_FAIL, at 311.25, 316.75 and 318.25 MHz (at 316.75 MHz the residual was +13.5 MHz and +3.6 MHz with the offset, which read early by 7 ps).

FINE now stops at |count - 1024| <= 1 (failure note "Fine acquisition stops within one count"), and the offset goes on with injection, so the first ALIGN read comes LOCK_WAIT + DECISION_WAIT after the code step. With both changes the same 416 cold starts with centring off all lock, the worst in 10.7 us.
