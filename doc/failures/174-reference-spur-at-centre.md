# The reference spur stays near -32 dBc at the lock centre

The locked bench at tt with the angle's mean within 3.3 ps of the trough (code 476) measured -31.9 dBc at minus fref on clk_out, and -22.7 dBc on the tank's differential voltage. At code 474, 13.9 ps off, clk_out read -30.5 dBc. A residual frequency offset gives about 20 log(df/fref): 3.3 ps is about 1.7 MHz at a 16 MHz lock range, or -45 dBc, so the offset alone does not explain -32 dBc. We take most of the spur to be the pulse itself, which dips the tank at its trough once a reference cycle, with the output buffer turning part of that amplitude step into phase; no run has separated the two. The angle also repeats a 4-cycle pattern of about 2.5 ps either way, at the clk_logic rate, which shows as -39 dBc at fref/4 from the carrier. Its source was not isolated.

The record runs read -31.8, -33.2 and -32.6 dBc at tt, slow and fast, so the row (at most -40 dBc) is missed at every corner. A narrower or smaller pulse at the same sixteenth harmonic, or an output buffer with less amplitude-to-phase conversion, might lower it; neither was tried.
