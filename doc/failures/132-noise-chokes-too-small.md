# Noise deck's emitter chokes loaded the emitters at 100 kHz

The .noise deck holds each Colpitts emitter at its bias point through an inductor, which must be open at the noise frequencies so that the tail's noise reaches the tank as it does in the oscillator. With 1 H the choke is 630 kOhm at 100 kHz, and the baseband noise at 100 kHz read below that at 1 MHz at every bias point (5.6e-5 against 7.3e-5 V/rtHz across the 1 MOhm sense resistor at phase 0), which hid the flicker. The chokes are now 1 kH. Runs: characterise's noise part at tt, schematic.
