# First alignment read was older than the offset

The sequencer applied the alignment offset on entry to ALIGN and read the retimed decision DECISION_WAIT (4) cycles later. In the Icarus plant the offset made the flop read late one flop clock after the change, but the two retiming flops still held the early decision from before it. The read came out early, a hold was issued, the next read was late, and alignment stopped one slot late. Tracking then walked away from lock.

A code change has to pass the DAC (about 27 ns), the oscillator's phase and a flop clock that comes every two cycles before the retiming flops see it. The offset now goes on together with injection on entry to INJECT, so the oscillator locks straight at the offset phase and the first read comes LOCK_WAIT + DECISION_WAIT cycles after the change. Every later code change in CENTRE also waits LOCK_WAIT + DECISION_WAIT. Reads after a hold or a trim step still wait DECISION_WAIT, because neither goes through the DAC.
