# Slot set by the drift before injection

In the same runs the tank's phase, which started 0.2 of a cycle ahead of the pulse, had moved to 0.65 of a cycle by the time the logic enabled injection at 62 ns at tt. The supplies ramp from zero with uic, so the varactor DAC's outputs start low, the gates behind the bank's bias resistors fall from their preset levels and the code seen by the oscillator dipped to 369 before it came back to 485 at 50 ns. Injection then pulled the phase to the stable point at 0.86 rather than -0.14, one output cycle further on, so the dividers sat in slot -2 instead of the slot -1 the bench states as its start.

The phase-domain oscillator's phase now stands still until injection is enabled. The start is therefore defined at that instant, 0.2 of a cycle ahead of the pulse with the dividers in slot -1, whatever the varactor lines do before it, and in the next run at tt one hold ended alignment.
