# Oscillator bench counted a ring-down as a frequency

A kicked tank rings at its resonance even when the core cannot sustain it, and the bench measured zero crossings after 4 ns without looking at the swing, so bands that were dying still reported a frequency. Seen in osc.py at tt, bands 4 to 7.

The bench now fails a run whose swing over its last ten cycles falls by more than 3%.
