# Centring steps the trim in a slot that the edge search has slipped

In the first sequencer, CENTRE found its lock edges by driving the oscillator out of lock on both sides and then stepped the trim at the midpoint code before aligning again. Each excursion slips the oscillator by several output cycles. In the model at tt (`Parameters.typical()`, 312.5 MHz, slot 0, LATENCY 9) the edges came out at codes 584 and 424, the trim was stepped while the divided edge sat about 1200 ps from the flop's clock, the decision never flipped and TRIM ran to 15. The loop then locked 5.2 MHz below centre, where without centring it locked 1.4 MHz above it.

The sequencer now aligns again at the midpoint code before it steps the trim (ALIGN, edges, ALIGN, trim, TRACK, as failure note "Centring trimmed the replica in the wrong slot" describes), waits LOCK_WAIT + DECISION_WAIT after each code step, and arms each edge with a whole look of its own sign first. With that order the model's 416 cold starts at tt all lock, and the code ends between 0.03 and 4.1 MHz below centre.

The 32 runs beyond the 3.06 MHz that the spur allows are all at 312.25 and 312.75 MHz. There the edge codes lie on both sides of code 512 in band 3, where the DAC's gain changes from 0.367 to 0.217 MHz per LSB (bench osc at tt), so the midpoint of the codes is not the centre in frequency. `test_centring_leaves_the_code_near_centre` keeps 312.25 MHz as a listed miss.
